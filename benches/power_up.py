#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_up.py    Converter from a supply ramp at the reset trim code
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc import RESET_CODE, spice                                    # noqa: E402
from cyclic_adc.converter import logic_power_uw, report, run_converter    # noqa: E402
from adc_trim.transfer import DC_CODES                                     # noqa: E402


def main():
    header, netlist, folder = spice.environment()
    run = run_converter("power_up", folder, spice.read(header), netlist, RESET_CODE, runs=2)
    logic_mw = logic_power_uw() / 1000
    report(run.codes, run.codes - DC_CODES, run.reversals, run.repeated)
    print(f"power_analog_mw = {run.power_mw:.4f}")
    print(f"power_logic_mw = {logic_mw:.4f}")
    print(f"power_mw = {run.power_mw + logic_mw:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main("power_up", main)

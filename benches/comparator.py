#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator.py    Comparator thresholds in the product fixture
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc import spice                                                # noqa: E402
from cyclic_adc.comparator import ComparatorError, measure                  # noqa: E402

FORMATS = (("th_hi_mv", ".2f"), ("th_hi_error_mv", ".2f"), ("th_hi_band_mv", ".2f"),
           ("th_lo_mv", ".2f"), ("th_lo_error_mv", ".2f"), ("th_lo_band_mv", ".2f"),
           ("threshold_error_mv", ".2f"), ("kick_mv", ".2f"), ("kick_cm_mv", ".2f"),
           ("decision_ns", ".3f"), ("power_uw", ".2f"))


def main():
    header_file, netlist, folder = spice.environment()
    figures = measure(folder, spice.read(header_file), netlist, float(os.environ["SIGNOFF_VDD"]))
    for name, style in FORMATS:
        print(f"{name} = {figures[name]:{style}}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main("comparator", main, (ComparatorError,))

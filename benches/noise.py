#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py    Input-referred noise estimate from .noise
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc import spice                                                # noqa: E402
from cyclic_adc.netlist import NetlistError                                # noqa: E402
from cyclic_adc.noise import measure                                       # noqa: E402
from cyclic_adc.residue import ResidueError                                # noqa: E402
from cyclic_adc.state import require_op                                   # noqa: E402


def main():
    header_file, netlist, folder = spice.environment()
    total, parts, op_error = measure(spice.read(header_file), netlist, folder, float(os.environ["SIGNOFF_TEMP"]))
    print("noise: an estimate from .noise of the static phases; ngspice has no periodic noise analysis")
    for name, value in parts.items():
        print(f"{name} = {value:.2f}")
    print(f"input_noise_uv = {total:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    require_op(op_error)


if __name__ == "__main__":
    spice.bench_main("noise", main, (NetlistError, ResidueError))

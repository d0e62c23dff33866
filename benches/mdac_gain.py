#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mdac_gain.py    Residue gains of the mdac_residue deck's conversions
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc import spice                                               # noqa: E402
from cyclic_adc.residue import (ResidueError, conversions_from_figures, printed_count, residue_gain,  # noqa: E402
                                thresholds)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    figures = spice.parse_figures(spice.read(os.path.join(folder, "run.log")))
    conversions = conversions_from_figures(figures, printed_count(figures), float(os.environ["SIGNOFF_VDD"]))
    gain = residue_gain(conversions)
    print(f"untrimmed_error_a_pct = {gain.error_a_pct():.4f}")
    print(f"untrimmed_error_b_pct = {gain.error_b_pct():.4f}")
    print(f"offset_a_mv = {gain.offset_a_v * 1e3:.4f}")
    print(f"offset_b_mv = {gain.offset_b_v * 1e3:.4f}")
    print(f"fit_residual_uv = {gain.residual_v * 1e6:.2f}")
    for name, (below, above) in thresholds(conversions).items():
        print(f"th_{name}_below_mv = {below * 1e3:.2f}")
        print(f"th_{name}_above_mv = {above * 1e3:.2f}")


if __name__ == "__main__":
    spice.bench_main("mdac_gain", main, (ResidueError,))

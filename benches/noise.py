#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py    Input-referred noise estimate from .noise
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc import RESET_CODE, spice                                    # noqa: E402
from cyclic_adc.netlist import NetlistError                                # noqa: E402
from cyclic_adc.residue import ResidueError                                # noqa: E402
from cyclic_adc.noise import charge_on_cf_uv, input_noise_uv             # noqa: E402
from cyclic_adc.state import (check_op, hold_params, probed_netlists,  # noqa: E402
                              require_op, steady_state)

RESULTS = ("bank_a_uv", "bank_b_uv", "a2_charge_uv", "a1_node_uv")
CF = 200e-15                     # feedback capacitor of a bank, per side


def main():
    header_file, netlist, folder = spice.environment()
    header = spice.read(header_file)
    tran = steady_state(header, netlist, folder, (RESET_CODE,))[RESET_CODE]
    includes = probed_netlists(netlist, folder)
    deck = spice.read(os.path.join(spice.ROOT, "benches", "noise_ac.sp"))
    runs, op_error = {}, 0.0
    for state in ("reset", "amplify"):
        runs[state] = spice.run(f"noise_{state}", deck, folder, header, os.path.join(folder, "cells_probed.spice"),
                                includes=includes, overrides=hold_params(tran[state], RESET_CODE),
                                expect=RESULTS)
        op_error = max(op_error, check_op(tran[state], runs[state]))

    a1_reset = charge_on_cf_uv(runs["reset"]["a1_node_uv"], float(os.environ["SIGNOFF_TEMP"]), CF)
    total, parts = input_noise_uv(track_uv=runs["reset"]["bank_a_uv"], amplify_uv=runs["amplify"]["bank_b_uv"],
                                  a2_reset_uv=runs["reset"]["a2_charge_uv"], a1_reset_uv=a1_reset)
    print("noise: an estimate from .noise of the static phases; ngspice has no periodic noise analysis")
    for name, value in parts.items():
        print(f"{name} = {value:.2f}")
    print(f"input_noise_uv = {total:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    require_op(op_error)


if __name__ == "__main__":
    spice.bench_main("noise", main, (NetlistError, ResidueError))

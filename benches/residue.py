#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# residue.py    Trim at 1.2 V and 27 C, residue gain at the corner
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from adc_trim.trim import TrimError                                        # noqa: E402
from cyclic_adc import RESET_CODE, spice                                    # noqa: E402
from cyclic_adc.blocks import trim_from                                    # noqa: E402
from cyclic_adc.model import ModelError                                    # noqa: E402
from cyclic_adc.residue import (TESTER_CODES, ResidueError, at_trim_conditions,  # noqa: E402
                                draw_spread, run_fixtures, tester_job, worse_memory)


def main():
    header_file, netlist, folder = spice.environment()
    header = spice.read(header_file)
    supply = float(os.environ["SIGNOFF_VDD"])
    at_trim = at_trim_conditions(supply, float(os.environ["SIGNOFF_TEMP"]))

    # Every mismatch sample re-trims on the macro fixture, about 20 CPU-minutes
    # a sample, and the 18 samples do not fit in CI's time. In CI a sample run
    # stops here and says so, and its row stays open; `make mismatch` runs them
    # outside CI with RESIDUE_SAMPLES=run.
    if "_mismatch" in header:
        if os.environ.get("RESIDUE_SAMPLES") != "run":
            raise spice.BenchError("mismatch samples of the macro fixture run only under `make mismatch`: "
                                   "each re-trims at about 20 CPU-minutes, 18 samples in all, beyond CI's time")
        return sample(header, netlist, folder, supply)

    # tester codes at trim conditions, and at the corner beside them
    runs = [tester_job(header)]
    if not at_trim:
        runs.append(("corner", header, TESTER_CODES, supply))
    done = run_fixtures(runs, folder, netlist)
    result = trim_from(done[0], folder)

    # the corner with the code held
    at_corner = dict(done[-1].gains)
    if result.code not in at_corner:
        held = run_fixtures([("held", header, (result.code,), supply)], folder, netlist)
        done += held
        at_corner[result.code] = held[0].gains[result.code]
    corner = at_corner[result.code]
    memory = done[-1].memory[result.code]

    print(f"trim_code = {result.code}")
    print(f"trim_gain = {result.gain:.6f}")
    print(f"gain_error_pct = {abs(corner.error_pct()):.4f}")
    print(f"gain_error_untrimmed_pct = {abs(at_corner[RESET_CODE].error_pct()):.4f}")
    print(f"gain_error_code0_pct = {at_corner[0].error_pct():.4f}")
    print(f"gain_error_code15_pct = {at_corner[15].error_pct():.4f}")
    print(f"gain_a_trimmed = {corner.gain_a:.6f}")
    print(f"gain_b_trimmed = {corner.gain_b:.6f}")
    print(f"offset_a_mv = {corner.offset_a_v * 1e3:.4f}")
    print(f"offset_b_mv = {corner.offset_b_v * 1e3:.4f}")
    print(f"offset_mv = {corner.offset_v * 1e3:.4f}")
    print(f"fit_residual_uv = {corner.residual_v * 1e6:.2f}")
    print(f"dac_weight_a = {corner.dac_a:.5f}")
    print(f"dac_weight_b = {corner.dac_b:.5f}")
    print(f"memory_a_mv_per_v = {memory['a'] * 1e3:.3f}")
    print(f"memory_b_mv_per_v = {memory['b'] * 1e3:.3f}")
    print(f"memory_mv_per_v = {worse_memory(memory) * 1e3:.3f}")
    print(f"reset_lead_ns = {min(run.reset_lead_s for run in done) * 1e9:.3f}")
    print(f"cap_draw_spread_af = {draw_spread([run.caps_af for run in done]):.6f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


def sample(header, netlist, folder, supply):
    """One mismatch sample: the tester codes at trim conditions, then the held code at the corner."""
    done = run_fixtures([tester_job(header)], folder, netlist)
    result = trim_from(done[0], folder)
    if not (at_trim_conditions(supply, float(os.environ["SIGNOFF_TEMP"])) and result.code in done[0].gains):
        done += run_fixtures([("held", header, (result.code,), supply)], folder, netlist)
    corner = done[-1].gains[result.code]
    memory = done[-1].memory[result.code]
    print(f"trim_code = {result.code}")
    print(f"trim_gain = {result.gain:.6f}")
    print(f"gain_error_pct = {abs(corner.error_pct()):.4f}")
    print(f"gain_a_trimmed = {corner.gain_a:.6f}")
    print(f"gain_b_trimmed = {corner.gain_b:.6f}")
    print(f"tester_code0_pct = {done[0].gains[0].error_pct():.4f}")
    print(f"tester_code15_pct = {done[0].gains[15].error_pct():.4f}")
    print(f"memory_mv_per_v = {worse_memory(memory) * 1e3:.3f}")
    print(f"reset_lead_ns = {min(run.reset_lead_s for run in done) * 1e9:.3f}")
    print(f"cap_draw_spread_af = {draw_spread([run.caps_af for run in done]):.6f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main("residue", main, (TrimError, ResidueError, ModelError))

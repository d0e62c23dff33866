#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    Stability of the MDAC loops in the amplify phase
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc import RESET_CODE, spice                                    # noqa: E402
from cyclic_adc.loop import LoopError, double_injection, gain_at, monotonic_worst, phase_margin  # noqa: E402
from cyclic_adc.netlist import NetlistError                                # noqa: E402
from cyclic_adc.residue import ResidueError                                # noqa: E402
from cyclic_adc.state import (check_op, hold_params, probed_netlists, read_columns,  # noqa: E402
                              require_op, steady_state)

LOW_HZ = 10e3
STEP_V = 0.5e-3
SWEEP_RANGE_V = 0.5
SWEEP_BINS = 10
RAMP_S = (400e-9, 1400e-9)       # reference ramp of amplify_sweep.sp
# The reference ramps 10 % past the range, so that VO passes +/-0.5 V even
# where the reference term or the offset falls short of it (ff_hot read VO
# from -0.490 to +0.473 V with a 0.5 V ramp).
REF_PEAK_V = 1.1 * SWEEP_RANGE_V


def loop_gain(folder, name, injected):
    """Loop gain from the voltage and current injection files of one probe."""
    freq, columns = read_columns(os.path.join(folder, f"{name}_v.txt"))
    _, current = read_columns(os.path.join(folder, f"{name}_i.txt"))
    driver = current["id"]
    return freq, double_injection(columns["va"], columns["vb"], driver, injected - driver), columns


def sweep_figures(folder, files):
    """Largest VO - VX and the spread of the closed-loop A2 gain over +/-0.5 V."""
    vo, vx = [], []
    for name in files:
        time, columns = read_columns(os.path.join(folder, name))
        ramp = (time >= RAMP_S[0]) & (time <= RAMP_S[1])
        vo.append(np.real(columns["vo"])[ramp])
        vx.append(np.real(columns["vx"])[ramp])
    vo, vx = np.concatenate(vo), np.concatenate(vx)
    inside = np.abs(vo) <= SWEEP_RANGE_V
    if inside.sum() < 100 or vo[inside].min() > -0.95 * SWEEP_RANGE_V or vo[inside].max() < 0.95 * SWEEP_RANGE_V:
        raise spice.BenchError(f"the sweep did not reach +/-{SWEEP_RANGE_V} V "
                               f"(VO from {vo.min():.3f} to {vo.max():.3f} V)")
    vo, vx = vo[inside], vx[inside]
    edges = np.linspace(vo.min(), vo.max(), SWEEP_BINS + 1)
    slopes = []
    for low, high in zip(edges[:-1], edges[1:]):
        part = (vo >= low) & (vo <= high)
        if part.sum() < 5:
            raise spice.BenchError("the sweep has too few points in part of the range")
        slopes.append(np.polyfit(vo[part], vx[part], 1)[0])
    mean = np.polyfit(vo, vx, 1)[0]
    return np.abs(vo - vx).max() * 1e3, mean, (max(slopes) - min(slopes)) / mean * 100


def margins(code, held, header, folder, includes):
    """Operating point, DC gains and the four loop gains at one trim code."""
    control = []
    for name, source, out in (("a1", "vhsp", "v(xadc.vop) - v(xadc.von)"),
                              ("a2", "vhs2p", "v(xadc.xmdac.vxp) - v(xadc.xmdac.vxn)")):
        node = "sump" if name == "a1" else "sp2"
        control += [f"alter @{source}[dc] = {held[node] + STEP_V:.6f}", "op", f"let {name}_out = {out}",
                    f'echo "{name}_out = $&{name}_out"', f"alter @{source}[dc] = {held[node]:.6f}"]
    figures = spice.run(f"loop_ac_code{code}", spice.read(os.path.join(spice.ROOT, "benches", "loop_ac.sp")),
                        folder, header, os.path.join(folder, "cells_probed.spice"), includes=includes,
                        overrides=hold_params(held, code), control=control, expect=("a1_out", "a2_out"))
    result = {"op_error_mv": check_op(held, figures)}
    result["a1_dc"] = abs(figures["a1_out"] - (figures["op_vop"] - figures["op_von"])) / STEP_V
    result["a2_dc"] = abs(figures["a2_out"] - (figures["op_vxp"] - figures["op_vxn"])) / STEP_V

    freq, main_loop, main_columns = loop_gain(folder, "main", 2.0)
    _, buffer_loop, _ = loop_gain(folder, "buffer", 2.0)
    _, cm1_loop, _ = loop_gain(folder, "cm1", 1.0)
    _, cm2_loop, _ = loop_gain(folder, "cm2", 1.0)
    result["margin"], result["unity"] = phase_margin(freq, main_loop)
    result["buffer_margin"], result["buffer_unity"] = phase_margin(freq, buffer_loop)
    result["cm_margin"] = min(phase_margin(freq, loop)[0] for loop in (cm1_loop, cm2_loop))
    buffer_closed = gain_at(freq, main_columns["va"] / main_columns["vo"], LOW_HZ)
    result["b1_a1"] = gain_at(freq, main_loop, LOW_HZ) / buffer_closed
    result["b2_a2"] = gain_at(freq, buffer_loop, LOW_HZ)
    return result


def main():
    header_file, netlist, folder = spice.environment()
    header = spice.read(header_file)

    # The code steers A1's tail in equal steps between its pair and the
    # cross-coupled pair. The bench fails unless each margin is monotonic over
    # codes 0, 8 and 15, and then the end codes bound every code between, the
    # trimmed one too, so the bench needs no trim of its own.
    codes = (0, RESET_CODE, 15)
    states = steady_state(header, netlist, folder, codes)
    includes = probed_netlists(netlist, folder)
    results = {code: margins(code, states[code]["amplify"], header, folder, includes) for code in codes}
    worst = {key: monotonic_worst([results[code][key] for code in codes])
             for key in ("margin", "buffer_margin", "cm_margin")}

    files = []
    for dsign, (start, stop) in ((+1, (REF_PEAK_V, 0.0)), (-1, (0.0, REF_PEAK_V))):
        name = f"sweep_{'low' if dsign > 0 else 'high'}"
        figures = spice.run(name, spice.read(os.path.join(spice.ROOT, "benches", "amplify_sweep.sp")), folder,
                            header, netlist, includes=("spice/mdac.sp", includes[1]),
                            expect=("sweep_done", "dec_hi_v", "dec_lo_v"),
                            overrides=[f".param code={RESET_CODE} dsign={dsign} vref_from={start} vref_to={stop}"])
        supply = float(os.environ["SIGNOFF_VDD"])
        taken = 1 if figures["dec_hi_v"] > supply / 2 else (-1 if figures["dec_lo_v"] < supply / 2 else 0)
        if taken != dsign:
            raise spice.BenchError(f"{name}: the comparators decided {taken:+d}, not {dsign:+d}")
        os.replace(os.path.join(folder, "sweep.txt"), os.path.join(folder, f"{name}.txt"))
        files.append(f"{name}.txt")
    vo_vx_mv, buffer_gain, buffer_spread = sweep_figures(folder, files)

    print(f"phase_margin_deg = {worst['margin']:.2f}")
    print(f"buffer_phase_margin_deg = {worst['buffer_margin']:.2f}")
    print(f"cmfb_phase_margin_deg = {worst['cm_margin']:.2f}")
    for tag, code in (("code0", 0), ("code8", RESET_CODE), ("code15", 15)):
        result = results[code]
        print(f"phase_margin_{tag}_deg = {result['margin']:.2f}")
        print(f"unity_{tag}_mhz = {result['unity'] / 1e6:.1f}")
        print(f"buffer_phase_margin_{tag}_deg = {result['buffer_margin']:.2f}")
        print(f"cmfb_phase_margin_{tag}_deg = {result['cm_margin']:.2f}")
    reset = results[RESET_CODE]
    print(f"buffer_unity_mhz = {reset['buffer_unity'] / 1e6:.1f}")
    print(f"a1_gain_db = {20 * np.log10(reset['a1_dc']):.2f}")
    print(f"a2_gain_db = {20 * np.log10(reset['a2_dc']):.2f}")
    print(f"b1_a1 = {reset['b1_a1']:.3f}")
    print(f"b2_a2 = {reset['b2_a2']:.3f}")
    print(f"balance = {reset['b1_a1'] / (reset['b2_a2'] + 1):.4f}")
    for code in (0, 15):
        print(f"balance_code{code} = {results[code]['b1_a1'] / (results[code]['b2_a2'] + 1):.4f}")
    print(f"vo_vx_max_mv = {vo_vx_mv:.3f}")
    print(f"buffer_gain = {buffer_gain:.5f}")
    print(f"buffer_gain_spread_pct = {buffer_spread:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    require_op(max(result["op_error_mv"] for result in results.values()))


if __name__ == "__main__":
    spice.bench_main("loop", main, (LoopError, NetlistError, ResidueError))

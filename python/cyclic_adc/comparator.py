# ------------------------------------------------------------------------------
# comparator.py    Comparator thresholds, kick and decision time
# ------------------------------------------------------------------------------
"""Reads the waveforms of the comparator fixture (benches/comparator.sp) and
finds, for every rising clock edge, the differential input, both decisions,
the decision time and the kick on the comparator inputs. Thresholds come from
staircases of inputs about the ideal +/-125 mV."""
import os
from dataclasses import dataclass

import numpy as np

from . import spice

IDEAL_MV = 125.0
COLUMNS = ("time", "v(clk)", "v(clkc)", "v(mux_vin)", "vin_mv", "cmp_mv", "cmpcm_mv", "v(dec_hi)", "v(dec_lo)",
           "icmp_ua")
READ_NS = 40.0          # decisions are read this long after the clock edge
OVERDRIVE_MV = 2.0      # least overdrive of a timed decision
FIRST_EDGE_NS = 250.0
RAMP_NS = 100.0
COARSE_SPAN_MV = 90.0
COARSE_STEPS = 7
FINE_STEPS = 9


class ComparatorError(ValueError):
    """Waveforms that are missing, garbled or undecided, or a threshold out of range."""


@dataclass
class Cycle:
    edge_ns: float
    vin_mv: float
    hi: int
    lo: int
    hi_ns: float        # CLK to dec_hi, nan where dec_hi held its level
    lo_ns: float
    kick_mv: float
    kick_cm_mv: float


@dataclass
class Threshold:
    mv: float
    low_mv: float       # highest input read below the threshold, or lowest read above where they overlap
    high_mv: float
    error_mv: float     # farthest bracket edge from the ideal


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waves(path):
    """Columns of an ngspice wrdata file (single scale, vector names on top)."""
    return spice.read_table(path, COLUMNS, ComparatorError)


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    below = values < level
    if rising:
        where = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        where = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - values[where]) / (values[where + 1] - values[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def average(time, values, start):
    """Time average of values from start to the end of the run."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ComparatorError(f"no data after {start * 1e9:.1f} ns to average")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def _level(value, vdd, name, when_ns):
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise ComparatorError(f"{name} undecided at {when_ns:.1f} ns ({value:.3f} V)")


def _first_after(times, start, limit):
    later = times[(times > start) & (times < start + limit)]
    return later[0] if later.size else None


def cycles(waves, vdd, skip=1):
    """One Cycle for every rising CLK edge after the first skip, with the decisions
    read READ_NS after it."""
    time = waves["time"]
    mid = vdd / 2
    edges = crossings(time, waves["v(clk)"], mid)
    clkc = crossings(time, waves["v(clkc)"], mid)
    mux_open = crossings(time, waves["v(mux_vin)"], mid, rising=False)
    both = {name: np.sort(np.concatenate([crossings(time, waves[f"v({name})"], mid),
                                          crossings(time, waves[f"v({name})"], mid, rising=False)]))
            for name in ("dec_hi", "dec_lo")}
    edges = edges[edges + READ_NS * 1e-9 < time[-1]]
    if edges.size <= skip:
        raise ComparatorError(f"{edges.size} clock edges, more than {skip} needed")

    # The first edges only load the latches of phasegen after the supply ramp,
    # and the mux need not open there. Their decisions, where settled, time the
    # changes at the next edge.
    before = {}
    for edge in edges[:skip]:
        read = edge + READ_NS * 1e-9
        try:
            before = {name: _level(np.interp(read, time, waves[f"v({name})"]), vdd, name, read * 1e9)
                      for name in ("dec_hi", "dec_lo")}
        except ComparatorError:
            before = {}

    result = []
    for edge in edges[skip:]:
        latch = _first_after(clkc, edge, 3e-9)
        opened = _first_after(mux_open, edge, 6e-9)
        if latch is None or opened is None:
            raise ComparatorError(f"no clkc or mux opening after the clock edge at {edge * 1e9:.1f} ns")

        read = edge + READ_NS * 1e-9
        levels = {name: _level(np.interp(read, time, waves[f"v({name})"]), vdd, name, read * 1e9)
                  for name in ("dec_hi", "dec_lo")}
        delays = {}
        for name in ("dec_hi", "dec_lo"):
            delays[name] = float("nan")
            if name in before and levels[name] != before[name]:
                change = _first_after(both[name], edge, READ_NS * 1e-9)
                if change is None:
                    raise ComparatorError(f"{name} changed without a crossing after {edge * 1e9:.1f} ns")
                delays[name] = (change - edge) * 1e9
        before = levels

        # kick, from the clock edge until the mux opens
        window = (time >= edge) & (time <= opened)
        start = {name: np.interp(edge, time, waves[name]) for name in ("cmp_mv", "cmpcm_mv")}
        kick = np.max(np.abs(waves["cmp_mv"][window] - start["cmp_mv"]), initial=0.0)
        kick_cm = np.max(np.abs(waves["cmpcm_mv"][window] - start["cmpcm_mv"]), initial=0.0)

        result.append(Cycle(edge * 1e9, float(np.interp(latch, time, waves["vin_mv"])), levels["dec_hi"],
                            levels["dec_lo"], delays["dec_hi"], delays["dec_lo"], float(kick), float(kick_cm)))
    return result


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def threshold(inputs_mv, decisions, ideal_mv):
    """Trip point from inputs and their decisions (1 above the threshold).
    Where the decisions overlap, the band between them is taken whole."""
    inputs = np.asarray(inputs_mv, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.size == 0 or inputs.shape != decisions.shape or not np.all(np.isfinite(inputs)):
        raise ComparatorError("inputs and decisions are empty, unequal or not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ComparatorError("decisions other than 0 and 1")
    if np.all(decisions == 1):
        raise ComparatorError(f"every input read above the threshold, lowest {inputs.min():.1f} mV")
    if np.all(decisions == 0):
        raise ComparatorError(f"every input read below the threshold, highest {inputs.max():.1f} mV")
    top_low = inputs[decisions == 0].max()
    bottom_high = inputs[decisions == 1].min()
    low, high = min(top_low, bottom_high), max(top_low, bottom_high)
    error = max(abs(low - ideal_mv), abs(high - ideal_mv))
    return Threshold((low + high) / 2, float(low), float(high), float(error))


def worst_error(thresholds):
    """The larger threshold error of the comparators, and the key of that comparator."""
    if not thresholds:
        raise ComparatorError("no thresholds")
    key = max(thresholds, key=lambda name: thresholds[name].error_mv)
    return thresholds[key].error_mv, key


def staircase(low_mv, high_mv, count, ends=True):
    """count inputs evenly over [low, high], or strictly inside it."""
    if count < 2 or not high_mv > low_mv:
        raise ComparatorError(f"no staircase of {count} from {low_mv} to {high_mv} mV")
    if ends:
        return list(np.linspace(low_mv, high_mv, count))
    return list(np.linspace(low_mv, high_mv, count + 2)[1:-1])


def decision_ns(cycles_list, thresholds):
    """Slowest change of a decision with at least OVERDRIVE_MV on the input."""
    delays = [delay for cycle in cycles_list
              for delay, found in ((cycle.hi_ns, thresholds["hi"]), (cycle.lo_ns, thresholds["lo"]))
              if np.isfinite(delay) and abs(cycle.vin_mv - found.mv) >= OVERDRIVE_MV]
    if not delays:
        raise ComparatorError("no decision changed with enough overdrive to be timed")
    return max(delays)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def stimulus(inputs_mv, first_edge_ns=FIRST_EDGE_NS, period_ns=100.0, step_ns=20.0, ramp_ns=RAMP_NS):
    """VIN sources for the fixture: a ramp to vcm over ramp_ns, 0 at the first edge,
    then one input for each following edge, stepped step_ns after the edge before
    it with a 1 ns edge. Returns the deck lines and the stop time in ns."""
    values = [0.0] + [float(value) for value in inputs_mv]
    if not all(np.isfinite(values)):
        raise ComparatorError("inputs not finite")
    if first_edge_ns + step_ns <= ramp_ns:
        raise ComparatorError("the first input step falls inside the supply ramp")
    points = {"p": [f"0 0 {ramp_ns:.3f}n {{vcm}}"], "n": [f"0 0 {ramp_ns:.3f}n {{vcm}}"]}
    for index in range(1, len(values)):
        start = first_edge_ns + (index - 1) * period_ns + step_ns
        for side, sign in (("p", "+"), ("n", "-")):
            points[side].append(f"{start:.3f}n {{vcm{sign}{values[index - 1] / 2e3:.7f}}}")
            points[side].append(f"{start + 1:.3f}n {{vcm{sign}{values[index] / 2e3:.7f}}}")
    lines = [f"vinp_src vinp_s 0 pwl({' '.join(points['p'])})",
             f"vinn_src vinn_s 0 pwl({' '.join(points['n'])})"]
    stop = first_edge_ns + (len(values) - 1) * period_ns + READ_NS + 5.0
    return lines, stop


# ------------------------------------------------------------------------------
# Fixture runs
# ------------------------------------------------------------------------------

def simulate(name, inputs, folder, header, netlist, vdd):
    """One run of the fixture, one input a clock edge after a first idle edge.
    Returns its cycles and the comparators' supply power in uW."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    sources, stop_ns = stimulus(inputs, FIRST_EDGE_NS)
    overrides = sources + [f".param tramp={RAMP_NS}n tclk={FIRST_EDGE_NS}n tstop={stop_ns}n"]
    deck = spice.read(os.path.join(spice.ROOT, "benches", "comparator.sp"))

    # a run that stops on a timestep too small is repeated with a shorter ceiling
    spice.run(name, deck, run_folder, header, netlist, includes=("spice/mdac.sp",),
              overrides=overrides, tighter=[".param tmax_tran=0.5n"])

    waves = read_waves(os.path.join(run_folder, "comparator_waves.txt"))
    found = cycles(waves, vdd)
    if len(found) != len(inputs):
        raise ComparatorError(f"{name}: {len(found)} decisions for {len(inputs)} inputs")
    return found, average(waves["time"], waves["icmp_ua"], FIRST_EDGE_NS * 1e-9) * vdd


def interleave(high, low):
    return [value for pair in zip(high, low) for value in pair]


def split(found):
    """Inputs and decisions of the high comparator on even edges, the low one on odd."""
    return {"hi": ([cycle.vin_mv for cycle in found[0::2]], [cycle.hi for cycle in found[0::2]]),
            "lo": ([cycle.vin_mv for cycle in found[1::2]], [cycle.lo for cycle in found[1::2]])}


def measure(folder, header, netlist, vdd):
    """Thresholds, kick, decision time and power of the comparator pair, from a
    coarse and a fine staircase about each ideal threshold."""
    ideal = {"hi": IDEAL_MV, "lo": -IDEAL_MV}

    # coarse staircases, the two comparators on alternate edges
    coarse = {key: staircase(value - COARSE_SPAN_MV, value + COARSE_SPAN_MV, COARSE_STEPS)
              for key, value in ideal.items()}
    found_coarse, power_coarse = simulate("coarse", interleave(coarse["hi"], coarse["lo"]), folder, header,
                                          netlist, vdd)
    rough = {key: threshold(*split(found_coarse)[key], ideal[key]) for key in ideal}

    # fine staircases inside each coarse bracket
    fine = {key: staircase(rough[key].low_mv, rough[key].high_mv, FINE_STEPS, ends=False) for key in ideal}
    found_fine, power_fine = simulate("fine", interleave(fine["hi"], fine["lo"]), folder, header, netlist, vdd)

    pooled = {key: [a + b for a, b in zip(split(found_coarse)[key], split(found_fine)[key])] for key in ideal}
    result = {key: threshold(*pooled[key], ideal[key]) for key in ideal}
    every = found_coarse + found_fine

    figures = {}
    for key in ("hi", "lo"):
        figures[f"th_{key}_mv"] = result[key].mv
        figures[f"th_{key}_error_mv"] = result[key].error_mv
        figures[f"th_{key}_band_mv"] = result[key].high_mv - result[key].low_mv
    figures["threshold_error_mv"] = worst_error(result)[0]
    figures["kick_mv"] = max(cycle.kick_mv for cycle in every)
    figures["kick_cm_mv"] = max(cycle.kick_cm_mv for cycle in every)
    figures["decision_ns"] = decision_ns(every, result)
    figures["power_uw"] = (power_coarse + power_fine) / 2
    return figures

# ------------------------------------------------------------------------------
# tracking.py    Input tracking time constant against VIN
# ------------------------------------------------------------------------------
"""Reads the input tracking fixture (benches/tracking.sp). Bank A tracks VIN
with its top plates on VCM, and VIN takes one small differential step a
clock cycle, 20 ns after the rising edge, once the bank has closed again.
The voltage across the sampling capacitors then settles as one exponential,
and tau is the negative inverse slope of ln|v_final - v(t)| fitted by least
squares where the error lies between 50 % and 2 % of the step. Each step's
level is the mean of VIN before and after it.

Note that each side settles through its own switches, so off mid-scale the
differential record holds two exponentials. Their fit reads nearer the
slower side than their mean, and the residual about the line grows."""
import os
from dataclasses import dataclass

import numpy as np

from . import spice

COLUMNS = ("time", "vin_mv", "cap_mv", "cap_p_mv", "cap_n_mv", "top_a", "bvin_a")

LEVELS = 9
STEP_MV = 30.0                  # differential VIN step
FULL_SCALE_MV = 500.0           # the steps reach +/-FULL_SCALE_MV
RAMP_NS = 200.0
FIRST_EDGE_NS = 300.0           # two edges load the level latches before the first step
LEAD_EDGES = 2
PERIOD_NS = 100.0
DELAY_NS = 20.0                 # from the rising edge to the step
WINDOW_NS = 58.0                # from the step to the move towards the next level
EDGE_NS = 1.0
HELD_FIRST_NS = 0.2             # held points after a step, spaced geometrically
HELD_GROWTH = 1.25
HELD_UNTIL_NS = 24.0

# fit
HIGH = 0.5                      # error fitted from HIGH to LOW of the step
LOW = 0.02
TAIL_NS = 3.0                   # v_final is the mean over the last TAIL_NS of the window
MIN_POINTS = 6
MAX_RESIDUAL = 0.1              # rms of ln|error| about the line
MAX_OVERSHOOT = 0.005           # beyond v_final, fraction of the step
MAX_LEFT = 0.01                 # error still left at the tail, fraction of the step
STEP_RATIO = (0.9, 1.1)         # capacitor step against VIN step
CLOSED = 0.9                    # switch gates above this fraction of vdd count as closed
MAX_PASSES = 20


class TrackingError(ValueError):
    """Waveforms that are missing or garbled, or a step that gives no time constant."""


@dataclass
class Fit:
    tau_s: float
    step: float                 # v_final - v_start, in the unit of the values
    final: float
    residual: float             # rms of ln|error| about the fitted line
    points: int
    left: float                 # error at the tail, fraction of the step


@dataclass
class Step:
    start_mv: float
    end_mv: float

    @property
    def level_mv(self):
        return (self.start_mv + self.end_mv) / 2


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def plan(levels=LEVELS, step_mv=STEP_MV, full_scale_mv=FULL_SCALE_MV):
    """Upward steps about levels evenly spread, the outer steps starting or
    ending at +/-full_scale_mv."""
    half = step_mv / 2
    if levels < 2 or not 0 < step_mv < full_scale_mv:
        raise TrackingError(f"no plan of {levels} levels with {step_mv} mV steps")
    centres = np.linspace(-full_scale_mv + half, full_scale_mv - half, levels)
    return [Step(float(centre - half), float(centre + half)) for centre in centres]


def step_times_ns(count, first_edge_ns=FIRST_EDGE_NS, lead_edges=LEAD_EDGES):
    """Start of each step's 1 ns edge."""
    first = first_edge_ns + lead_edges * PERIOD_NS + DELAY_NS
    return first + PERIOD_NS * np.arange(count)


def held_points_ns():
    """Times after the end of a step's edge at which VIN repeats its value."""
    points, spacing = [HELD_FIRST_NS], HELD_FIRST_NS
    while points[-1] + spacing * HELD_GROWTH <= HELD_UNTIL_NS:
        spacing *= HELD_GROWTH
        points.append(points[-1] + spacing)
    return np.round(points, 3)


def stimulus(steps, first_edge_ns=FIRST_EDGE_NS, lead_edges=LEAD_EDGES, ramp_ns=RAMP_NS):
    """VIN sources vinp_s and vinn_s: a ramp with the supply to the first step's
    start, then each step and, WINDOW_NS after it, a move to the next step's
    start. Returns the deck lines and the stop time in ns."""
    if not steps:
        raise TrackingError("no steps to apply")
    values = [value for step in steps for value in (step.start_mv, step.end_mv)]
    if not np.all(np.isfinite(values)):
        raise TrackingError("step values not finite")
    times = step_times_ns(len(steps), first_edge_ns, lead_edges)
    if times[0] - PERIOD_NS + WINDOW_NS <= ramp_ns:
        raise TrackingError("the first step comes too soon after the supply ramp")

    def side(sign, value_mv):
        return f"{{vcm{sign * value_mv / 2e3:+.7f}}}"

    # Every held point is a breakpoint, so ngspice keeps its steps short while
    # the capacitors settle. Left to itself at reltol 1e-4 it took 1 ns steps
    # 3 ns after a step and made a 1 % overshoot that a run at reltol 1e-6
    # does not show. Each breakpoint costs about four time points.
    lines = []
    for name, sign in (("vinp_src vinp_s", 1), ("vinn_src vinn_s", -1)):
        points = [f"0 0 {ramp_ns:.3f}n {side(sign, steps[0].start_mv)}"]
        for index, (step, start) in enumerate(zip(steps, times)):
            if index and step.start_mv != steps[index - 1].end_mv:
                move = start - PERIOD_NS + WINDOW_NS
                points.append(f"{move:.3f}n {side(sign, steps[index - 1].end_mv)}")
                points.append(f"{move + EDGE_NS:.3f}n {side(sign, step.start_mv)}")
            points.append(f"{start:.3f}n {side(sign, step.start_mv)}")
            points.append(f"{start + EDGE_NS:.3f}n {side(sign, step.end_mv)}")
            points += [f"{start + EDGE_NS + held:.3f}n {side(sign, step.end_mv)}" for held in held_points_ns()]
        rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
        lines.append(f"{name} 0 pwl({rows[0]}")
        lines += [f"+ {row}" for row in rows[1:]]
        lines[-1] += ")"
    return lines, float(times[-1] + WINDOW_NS + 1.0)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waves(path):
    """Columns of the fixture's wrdata file (single scale, vector names on top)."""
    return spice.read_table(path, COLUMNS, TrackingError)


def mean_between(time, values, start, stop, count=41):
    """Mean of values over [start, stop] at evenly spaced instants; the span must lie in the record."""
    if start < time[0] or stop > time[-1] or not stop > start:
        raise TrackingError(f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the record "
                            f"({time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns)")
    return float(np.mean(np.interp(np.linspace(start, stop, count), time, values)))


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise TrackingError("a waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise TrackingError("a waveform holds values that are not numbers")
    if np.any(np.diff(time) < 0):
        raise TrackingError("waveform time runs backwards")
    return time, values


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _line(time, error, step):
    """Least-squares line through ln|error| where it lies between LOW and HIGH of
    the step, from the first sample below HIGH to the first below LOW."""
    size = np.abs(error) / abs(step)
    below_high = np.nonzero(size <= HIGH)[0]
    if not below_high.size:
        raise TrackingError("the error never falls below half the step")
    first = below_high[0]
    below_low = np.nonzero(size[first:] < LOW)[0]
    if not below_low.size:
        raise TrackingError(f"the step has not settled: the error stays above {LOW:.0%} of it")
    last = first + below_low[0]
    keep = slice(first, last)
    if last - first < MIN_POINTS:
        raise TrackingError(f"{last - first} samples between {HIGH:.0%} and {LOW:.0%} of the step, "
                            f"at least {MIN_POINTS} needed")
    logs = np.log(np.abs(error[keep]))
    slope, intercept = np.polyfit(time[keep], logs, 1)
    residual = float(np.sqrt(np.mean((logs - (slope * time[keep] + intercept)) ** 2)))
    return slope, intercept, residual, int(last - first)


def fit_tau(time, values, start, stop, expected=None, quiet=None, edge=EDGE_NS * 1e-9):
    """Time constant of the step whose edge runs from start to start + edge,
    from the record up to stop. The error is taken against v_final, the mean
    over the last TAIL_NS before stop, plus what the fitted exponential says is
    still left there, found in a few passes. Where the expected step is given,
    the record's step must lie within STEP_RATIO of it. Overshoot is sought up
    to quiet (stop where not given)."""
    time, values = _checked(time, values)
    tail = TAIL_NS * 1e-9
    before = mean_between(time, values, start - tail, start)
    settled = mean_between(time, values, stop - tail, stop)
    after = (time >= start + edge) & (time <= stop)
    span_t = time[after] - (start + edge)
    span_v = values[after]
    step = settled - before
    if span_t.size < 2 or step == 0:
        raise TrackingError("no step in the record")
    if expected is not None and not STEP_RATIO[0] <= step / expected <= STEP_RATIO[1]:
        raise TrackingError(f"the record steps by {step:.4g}, {step / expected:.3f} of the expected {expected:.4g}")

    final = settled
    left = 0.0
    for _ in range(MAX_PASSES):
        slope, intercept, residual, points = _line(span_t, final - span_v, final - before)
        if not slope < 0:
            raise TrackingError(f"the error grows after the step (slope {slope:.4g} per s)")
        centres = np.linspace(stop - tail, stop, 41) - (start + edge)
        left = float(np.mean(np.exp(intercept + slope * centres))) * np.sign(final - before)
        moved = settled + left
        done = abs(moved - final) <= 1e-6 * abs(step)
        final = moved
        if done:
            break
    else:
        raise TrackingError("the fit of the final value did not converge")

    step = final - before
    early = span_t <= (stop if quiet is None else quiet) - (start + edge)
    overshoot = float(np.max((span_v[early] - final) / step, initial=0.0))
    if overshoot > MAX_OVERSHOOT:
        raise TrackingError(f"the capacitors overshoot by {overshoot:.2%} of the step")
    share = abs(left / step)
    if share > MAX_LEFT:
        raise TrackingError(f"the step has not settled: {share:.2%} of it is left after "
                            f"{(stop - start) * 1e9:.1f} ns (tau about {-1e9 / slope:.2f} ns)")
    if residual > MAX_RESIDUAL:
        raise TrackingError(f"the error is no single exponential: rms {residual:.3f} about the line in ln")
    return Fit(float(-1 / slope), float(step), float(final), residual, points, share)


def closed(time, gate, start, stop, vdd):
    """True where the switch gate stays above CLOSED vdd from start to stop."""
    inside = (time >= start) & (time <= stop)
    lowest = min(np.min(gate[inside], initial=np.inf), *np.interp([start, stop], time, gate))
    return bool(lowest > CLOSED * vdd)


def read_steps(waves, steps, times_s, vdd):
    """Level (V) and tau (s) of every step from the fixture's waveforms."""
    time = waves["time"]
    tail = TAIL_NS * 1e-9
    levels, taus = [], []
    for step, start in zip(steps, times_s):
        stop = start + WINDOW_NS * 1e-9
        where = f"step {step.start_mv:+.1f} to {step.end_mv:+.1f} mV at {start * 1e9:.1f} ns"
        for name in ("top_a", "bvin_a"):
            if not closed(time, waves[name], start - tail, stop, vdd):
                raise TrackingError(f"{where}: {name} is not closed throughout")

        before = mean_between(time, waves["vin_mv"], start - tail, start)
        after = mean_between(time, waves["vin_mv"], stop - tail, stop)
        planned = step.end_mv - step.start_mv
        if abs(after - before - planned) > 0.05 * abs(planned):
            raise TrackingError(f"{where}: VIN at the pins steps by {after - before:.2f} mV")

        # The falling clock edge resets the comparators, whose inputs sit on
        # VIN through the mux. It kicks each side by up to 1 % of its step at
        # ff_hot, nearly all of it common mode, so overshoot is sought ahead of it.
        quiet = start + (PERIOD_NS / 2 - DELAY_NS - EDGE_NS) * 1e-9
        try:
            found = fit_tau(time, waves["cap_mv"], start, stop, expected=after - before, quiet=quiet)
        except TrackingError as error:
            raise TrackingError(f"{where}: {error}") from error
        levels.append((before + after) / 2 * 1e-3)
        taus.append(found.tau_s)
    return np.array(levels), np.array(taus)


def extremes(levels_v, taus_s):
    """Largest and smallest tau with their levels, and the spread between them."""
    levels = np.asarray(levels_v, dtype=float)
    taus = np.asarray(taus_s, dtype=float)
    if taus.size == 0 or taus.shape != levels.shape:
        raise TrackingError("levels and time constants are empty or unequal")
    if not (np.all(np.isfinite(taus)) and np.all(np.isfinite(levels)) and np.all(taus > 0)):
        raise TrackingError("a time constant is not a positive number")
    high, low = int(np.argmax(taus)), int(np.argmin(taus))
    return {"tau_max_s": float(taus[high]), "vin_max_v": float(levels[high]),
            "tau_min_s": float(taus[low]), "vin_min_v": float(levels[low]),
            "tau_spread_s": float(taus[high] - taus[low])}


# ------------------------------------------------------------------------------
# Fixture run
# ------------------------------------------------------------------------------

DECK = "benches/tracking.sp"


def measure_tracking(folder, header, netlist, vdd, name="tracking"):
    """Runs the fixture in folder/name and returns the levels (V) and tau (s)
    of its steps, in the order applied."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    steps = plan()
    sources, stop_ns = stimulus(steps)
    overrides = sources + [f".param tramp={RAMP_NS}n tclk={FIRST_EDGE_NS}n tstop={stop_ns}n"]
    deck = spice.read(os.path.join(spice.ROOT, DECK))

    # a run that stops on a timestep too small is repeated with a shorter ceiling
    spice.run(name, deck, run_folder, header, netlist, overrides=overrides, tighter=[".param tmax_tran=0.5n"])

    waves = read_waves(os.path.join(run_folder, "tracking_waves.txt"))
    return read_steps(waves, steps, step_times_ns(len(steps)) * 1e-9, vdd)

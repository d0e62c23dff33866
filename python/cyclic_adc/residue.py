# ------------------------------------------------------------------------------
# residue.py    Residue gain of both banks from sampled conversions
# ------------------------------------------------------------------------------
"""Residue gains of both banks from the residues that a converter sampled.

Cycle k of a conversion leaves the residue V(k) on VO, and the comparators
decide D(k+1) on it at the edge that samples it (V(0) is the input). The bank
that amplifies in cycle k + 1 (bank A in odd cycles, bank B in even ones)
forms V(k+1) = G (V(k) - w D(k+1) VREF / 2) + c: its DAC charge passes
through the same closed loop as the held sample, so the DAC step follows the
gain, and w, the DAC weight, is 1 in an ideal bank. Each bank's gain G, the
slope of its residue transfer, comes from a least-squares fit of
V(k+1) = G V(k) - s D(k+1) VREF + c with a free DAC term s = w G / 2 over
every recirculated residue (k >= 1), with the decisions that the comparators
made. The first residue (k = 0) gives the mid-scale offset at the input.
"""
import os
from dataclasses import dataclass

import numpy as np

from . import VREF, spice

CYCLES = 8                       # residues V(0) to V(7) of a conversion
PERIOD_S = 100e-9
CONVERSION_S = 1e-6
EDGE_LEAD_S = 0.5e-9             # from the start of a clock edge to its mid-point
DECISION_DELAY_S = 40e-9         # decisions read before the falling edge


class ResidueError(ValueError):
    """Residues that cannot give a gain."""


# ------------------------------------------------------------------------------
# Sampling the waveforms
# ------------------------------------------------------------------------------

def sample(time, values, instants):
    """Values at the instants, interpolated; every instant must lie in the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ResidueError("a waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ResidueError("a waveform holds values that are not numbers")
    if np.any(np.diff(time) < 0):
        raise ResidueError("waveform time runs backwards")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ResidueError(f"sampling instant outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, values)


def decision_of(dec_hi, dec_lo, supply):
    """1.5-bit decision from the comparator outputs, as the logic takes it."""
    high = np.asarray(dec_hi, dtype=float) > supply / 2
    low = np.asarray(dec_lo, dtype=float) < supply / 2
    return np.where(high, 1, np.where(low, -1, 0))


@dataclass
class Conversion:
    """One conversion: residues V(0..7) (V), decisions D(1..8) and VREF at each residue (V)."""
    residues: np.ndarray
    decisions: np.ndarray
    vref: np.ndarray


def instants(tsamp0, index):
    """Start of each sampling edge of conversion index (s): V(k) is read just ahead of it."""
    return tsamp0 + index * CONVERSION_S + np.arange(CYCLES) * PERIOD_S - EDGE_LEAD_S


def read_conversions(columns, time, tsamp0, count, supply):
    """Residues, decisions and VREF of count conversions from waveform columns
    vo, vi, vr (differential) and dhi, dlo (comparator outputs)."""
    missing = [name for name in ("vo", "vi", "vr", "dhi", "dlo") if name not in columns]
    if missing:
        raise ResidueError("waveforms lack " + ", ".join(missing))
    conversions = []
    for index in range(count):
        at = instants(tsamp0, index)
        residues = sample(time, columns["vo"], at)
        residues[0] = sample(time, columns["vi"], at[:1])[0]
        decided = at + DECISION_DELAY_S
        decisions = decision_of(sample(time, columns["dhi"], decided), sample(time, columns["dlo"], decided),
                                supply)
        conversions.append(Conversion(residues, decisions, sample(time, columns["vr"], at)))
    return conversions


def printed_count(figures):
    """How many conversions the mdac_residue deck printed: res_<j0> for j = 1, 2, ... in turn."""
    count = 0
    while f"res_{10 * (count + 1)}" in figures:
        count += 1
    if count == 0:
        raise ResidueError("the deck printed no conversion (no res_10)")
    return count


def conversions_from_figures(figures, count, supply):
    """Conversions from the figures that the mdac_residue deck prints: res_<jk>,
    dhi_<jk>, dlo_<jk> and ref_<jk> of conversion j (from 1) and residue k."""
    conversions = []
    for index in range(1, count + 1):
        keys = {name: [f"{name}_{10 * index + k}" for k in range(CYCLES)] for name in ("res", "dhi", "dlo", "ref")}
        missing = [key for names in keys.values() for key in names if key not in figures]
        if missing:
            raise ResidueError(f"conversion {index} lacks " + ", ".join(missing))
        values = {name: np.array([figures[key] for key in names], dtype=float) for name, names in keys.items()}
        if not all(np.all(np.isfinite(vector)) for vector in values.values()):
            raise ResidueError(f"conversion {index} holds values that are not numbers")
        conversions.append(Conversion(values["res"], decision_of(values["dhi"], values["dlo"], supply),
                                      values["ref"]))
    return conversions


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def bank_steps(bank, first=False):
    """Residue indices k whose next residue one bank ('a' or 'b') forms; first keeps only k = 0."""
    if bank not in ("a", "b"):
        raise ResidueError(f"no bank {bank!r}")
    if first:
        return [0] if bank == "a" else []
    return [k for k in range(1, CYCLES - 1) if (k % 2 == 0) == (bank == "a")]


def bank_pairs(conversions, bank, first=False):
    """V(k), V(k+1), D(k+1) and the DAC step D(k+1) VREF of one bank ('a' or 'b');
    first keeps only k = 0."""
    steps = bank_steps(bank, first)
    x, y, decided, step = [], [], [], []
    for conversion in conversions:
        for k in steps:
            x.append(conversion.residues[k])
            y.append(conversion.residues[k + 1])
            decided.append(conversion.decisions[k])
            step.append(conversion.decisions[k] * conversion.vref[k + 1])
    return (np.asarray(x, dtype=float), np.asarray(y, dtype=float), np.asarray(decided, dtype=int),
            np.asarray(step, dtype=float))


END_V = 0.3                      # a fit must reach beyond +/-END_V


def check_coverage(x, decided, name="bank"):
    """Fails unless the residues reach both ends of the range and both outer
    decisions (-1 and +1) are taken. A residue decided 0 is not required,
    because two conversions cannot place one in each bank at every corner."""
    lacking = []
    if not np.any(np.asarray(x) >= END_V):
        lacking.append(f"no residue above +{END_V} V")
    if not np.any(np.asarray(x) <= -END_V):
        lacking.append(f"no residue below -{END_V} V")
    for level in (-1, 1):
        if not np.any(np.asarray(decided) == level):
            lacking.append(f"no decision {level:+d}")
    if lacking:
        raise ResidueError(f"{name}: " + ", ".join(lacking))


def fit_columns(x, columns, y, least, span_v):
    """Least-squares coefficients of y = sum(a_i column_i), in the columns' order,
    and the rms residual (V). x is the held residue, whose span is checked."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if x.ndim != 1 or x.shape != y.shape or any(column.shape != x.shape for column in columns):
        raise ResidueError("residue pairs must be vectors of one length")
    if x.size < least:
        raise ResidueError(f"{x.size} residues are too few for {len(columns)} terms")
    if not all(np.all(np.isfinite(vector)) for vector in [x, y] + columns):
        raise ResidueError("residues hold values that are not numbers")
    if np.ptp(x) < span_v:
        raise ResidueError(f"residues span only {np.ptp(x):.3f} V")
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise ResidueError(f"too few distinct residues for {len(columns)} terms")
    solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residual = y - matrix @ solution
    return [float(value) for value in solution], float(np.sqrt(np.mean(residual ** 2)))


def fit_slope(x, y, step):
    """Least-squares G, DAC weight w and c of y = G x - (w G / 2) step + c, with
    step = D VREF, and the rms residual (V)."""
    (gain, dac, constant), residual = fit_columns(x, (x, -np.asarray(step, dtype=float), np.ones(len(x))), y,
                                                  4, VREF / 2)
    return gain, 2 * dac / gain, constant, residual


@dataclass
class ResidueGain:
    gain_a: float                # slope of each bank's residue transfer
    gain_b: float
    dac_a: float                 # DAC weight w of each bank, 1 when the DAC step follows the gain
    dac_b: float
    offset_a_v: float            # input-referred offset of each bank's residue
    offset_b_v: float
    offset_v: float              # mid-scale offset at the converter's input, from the first residue
    residual_v: float            # worse rms distance of a residue from its bank's line
    count: int

    def error_a_pct(self):
        return (self.gain_a / 2 - 1) * 100

    def error_b_pct(self):
        return (self.gain_b / 2 - 1) * 100

    def error_pct(self):
        """Worse of the two banks, in % of the ideal gain of 2 (signed)."""
        return max((self.error_a_pct(), self.error_b_pct()), key=abs)


def residue_gain(conversions, coverage=True):
    """Gains and offsets of both banks over all recirculated residues."""
    if not conversions:
        raise ResidueError("no conversions to fit")
    fits = {}
    for bank in ("a", "b"):
        x, y, decided, step = bank_pairs(conversions, bank)
        if coverage:
            check_coverage(x, decided, f"bank {bank.upper()}")
        fits[bank] = fit_slope(x, y, step)
    gain_a, dac_a, constant_a, residual_a = fits["a"]
    gain_b, dac_b, constant_b, residual_b = fits["b"]
    x, y, _, step = bank_pairs(conversions, "a", first=True)
    offset = float(-np.mean(y - gain_a * (x - dac_a * step / 2)) / gain_a)
    return ResidueGain(gain_a, gain_b, dac_a, dac_b, -constant_a / gain_a, -constant_b / gain_b, offset,
                       max(residual_a, residual_b), len(conversions))


def memory_terms(conversions):
    """Each bank's coefficient (V/V) on the residue before V(k) in a fit of
    V(k+1) = G V(k) - s D(k+1) VREF + m V(k-1) + c, the part of an older
    residue that a reset left behind."""
    if not conversions:
        raise ResidueError("no conversions to fit")
    terms = {}
    for bank in ("a", "b"):
        x, y, _, step = bank_pairs(conversions, bank)
        older = np.asarray([conversion.residues[k - 1] for conversion in conversions for k in bank_steps(bank)],
                           dtype=float)
        try:
            solution, _ = fit_columns(x, (x, -step, older, np.ones_like(x)), y, 5, 0.0)
        except ResidueError as error:
            raise ResidueError(f"bank {bank.upper()}, memory term: {error}") from None
        terms[bank] = solution[2]
    return terms


def worse_memory(terms):
    """The larger memory term of the banks, with its sign."""
    return max(terms.values(), key=abs)


def thresholds(conversions):
    """Brackets of the two comparator thresholds (V) from every residue and its decision:
    the largest residue decided below and the smallest decided above each one."""
    residues = np.concatenate([conversion.residues for conversion in conversions])
    decisions = np.concatenate([conversion.decisions for conversion in conversions])
    brackets = {}
    for name, above in (("hi", decisions == 1), ("lo", decisions >= 0)):
        if above.all() or not above.any():
            raise ResidueError(f"no residue on one side of the {name} threshold")
        brackets[name] = (float(residues[~above].max()), float(residues[above].min()))
    return brackets


# ------------------------------------------------------------------------------
# Reset ahead of the closing switches
# ------------------------------------------------------------------------------

def crossing(time, values, level, start, stop, rising):
    """First time in (start, stop) that values cross level in the given direction, or None."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.nonzero((time > start) & (time < stop))[0]
    if inside.size < 2:
        return None
    first, last = inside[0], inside[-1]
    part = values[first - 1 if first else 0:last + 1] - level
    when = time[first - 1 if first else 0:last + 1]
    over = part > 0 if rising else part < 0
    turns = np.nonzero(~over[:-1] & over[1:])[0]
    for turn in turns:
        share = part[turn] / (part[turn] - part[turn + 1])
        at = when[turn] + share * (when[turn + 1] - when[turn])
        if start < at < stop:
            return float(at)
    return None


def reset_lead(time, rst, closings, edges, supply, window_s=20e-9):
    """Least time (s) from the reset release to the first closing switch over the edges.

    At each edge the reset (rst) must fall through VDD/2, and the first of the
    closing phases then rises through VDD/2; a switch that closes ahead of the
    release gives a negative lead."""
    if not closings:
        raise ResidueError("no closing phases to time")
    leads = []
    for edge in edges:
        release = crossing(time, rst, supply / 2, edge, edge + window_s, rising=False)
        if release is None:
            raise ResidueError(f"no reset release within {window_s * 1e9:.0f} ns of the edge at {edge * 1e9:.1f} ns")
        closes = [crossing(time, wave, supply / 2, edge, edge + window_s, rising=True) for wave in closings]
        closes = [at for at in closes if at is not None]
        if not closes:
            raise ResidueError(f"no switch closes within {window_s * 1e9:.0f} ns of the edge at {edge * 1e9:.1f} ns")
        leads.append(min(closes) - release)
    return min(leads)


def amplify_edges(tsamp0, count):
    """Starts of the rising edges that begin cycles 1 to 7 of each conversion (s)."""
    return np.concatenate([instants(tsamp0, index)[:CYCLES - 1] for index in range(count)])


# ------------------------------------------------------------------------------
# Fixture runs
# ------------------------------------------------------------------------------

DECK = "benches/mdac_residue.sp"
MAX_CONVERSIONS = 12
TESTER_CODES = (0, 8, 15)

# Two inputs a code whose recirculated residues reach both ends of the range
# with both outer decisions in both banks, for residue gains within 1.5 % of 2,
# residue offsets within 20 mV and thresholds within 30 mV of +/-125 mV.
INPUTS = (-0.4750, 0.4750)

WAVES = {"vo": "v(xadc.vop) - v(xadc.von)", "vi": "v(vinp) - v(vinn)", "vr": "v(vrefp) - v(vrefn)",
         "dhi": "v(dec_hi)", "dlo": "v(dec_lo)", "rst": "v(xadc.rst)"}
CLOSINGS = ("top_a", "top_b", "bvin_a", "bvo_a", "bvo_b", "amp_a", "amp_b", "mux_vin", "mux_vo")

# one capacitor of each bank, to show that every run of a sample draws the same values
CAP_PROBES = ("@c.xadc.xmdac.xbka.xcsp.c1[capacitance]", "@c.xadc.xmdac.xbkb.xcfn.c1[capacitance]")


def waves_control(name, nodes=None):
    """Control lines that write the fixture's waveforms to NAME.txt."""
    nodes = dict(WAVES) if nodes is None else nodes
    lines = ["set wr_singlescale", "set wr_vecnames"]
    lines += [f"let w_{key} = {vector}" for key, vector in nodes.items()]
    lines.append(f"wrdata {name}.txt " + " ".join(f"w_{key}" for key in nodes))
    return lines


def read_waves(folder, name):
    from .state import read_columns
    time, columns = read_columns(os.path.join(folder, f"{name}.txt"))
    return time, {key[2:] if key.startswith("w_") else key: np.real(value) for key, value in columns.items()}


RELTOL_RETRY = 5e-5


def fixture_job(name, folder, header, netlist, codes, inputs=INPUTS):
    """One fixture run converting every input at each code in turn; a run that
    stops on a timestep too small is repeated at the tighter reltol that clears it."""
    plan = [(code, vin) for code in codes for vin in inputs]
    if not 1 <= len(plan) <= MAX_CONVERSIONS:
        raise spice.BenchError(f"the fixture takes one to {MAX_CONVERSIONS} conversions a run, not {len(plan)}")
    for code, _ in plan:
        if code not in range(16):
            raise spice.BenchError(f"trim code {code} outside 0..15")
    overrides = [f".param nconv={len(plan)}",
                 ".param " + " ".join(f"vin{index}={vin:.6f}" for index, (_, vin) in enumerate(plan)),
                 ".param " + " ".join(f"code{index}={code}" for index, (code, _) in enumerate(plan)),
                 ".save " + " ".join(f"v(xadc.{node})" for node in CLOSINGS)]
    control = ["let tsamp0_ns = tsamp0 * 1e9", 'echo "tsamp0_ns = $&tsamp0_ns"']
    control += waves_control(name, dict(WAVES, **{node: f"v(xadc.{node})" for node in CLOSINGS}))
    control += [f"let cap_{index} = {probe} * 1e18" for index, probe in enumerate(CAP_PROBES)]
    control += [f'echo "cap_{index}_af = $&cap_{index}"' for index in range(len(CAP_PROBES))]
    expect = ("tsamp0_ns",) + tuple(f"cap_{index}_af" for index in range(len(CAP_PROBES)))
    return dict(name=name, deck_text=spice.read(os.path.join(spice.ROOT, DECK)), folder=folder, header=header,
                netlist=netlist, overrides=overrides, control=control, expect=expect,
                tighter=[f".param reltol_tran={RELTOL_RETRY}"])


@dataclass
class FixtureRun:
    gains: dict                  # ResidueGain for each code
    memory: dict                 # memory terms of both banks for each code
    conversions: list
    reset_lead_s: float
    caps_af: list


def read_fixture(job, figures, codes, supply, inputs=INPUTS):
    """Gains at each code of a finished fixture run, and its least reset lead."""
    time, columns = read_waves(job["folder"], job["name"])
    tsamp0 = figures["tsamp0_ns"] * 1e-9
    count = len(codes) * len(inputs)
    conversions = read_conversions(columns, time, tsamp0, count, supply)
    gains, memory = {}, {}
    for index, code in enumerate(codes):
        at_code = conversions[index * len(inputs):(index + 1) * len(inputs)]
        gains[code] = residue_gain(at_code)
        memory[code] = memory_terms(at_code)
    lead = reset_lead(time, columns["rst"], [columns[node] for node in CLOSINGS], amplify_edges(tsamp0, count),
                      supply)
    caps = [figures[f"cap_{index}_af"] for index in range(len(CAP_PROBES))]
    return FixtureRun(gains, memory, conversions, lead, caps)


def run_fixtures(runs, folder, netlist):
    """Fixture runs side by side, each (name, header, codes, supply); returns a FixtureRun each."""
    jobs = [fixture_job(name, folder, header, netlist, codes) for name, header, codes, _ in runs]
    return [read_fixture(job, figures, codes, supply)
            for job, figures, (_, _, codes, supply) in zip(jobs, spice.run_all(jobs), runs)]


TRIM_VDD = 1.2
TRIM_TEMP = 27.0


def tester_job(header):
    """Fixture run of the tester codes at the corner's process, 1.2 V and 27 C."""
    return ("tester", spice.header_at(header, vdd=TRIM_VDD, temp=TRIM_TEMP), TESTER_CODES, TRIM_VDD)


def at_trim_conditions(supply, temp):
    return supply == TRIM_VDD and temp == TRIM_TEMP


def draw_spread(caps):
    """Largest difference between runs of any probed capacitor (aF)."""
    return max(max(run[index] for run in caps) - min(run[index] for run in caps) for index in range(len(caps[0])))

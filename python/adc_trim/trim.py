# ------------------------------------------------------------------------------
# trim.py    Residue gain trim from tester captures of DOUT
# ------------------------------------------------------------------------------
"""Gain trim of the cyclic ADC.

The tester applies DC levels at VIN for each trim code and reads DOUT, one
capture a conversion. For each code the residue gain G and the mid-scale
offset are fitted by least squares against the converter's transfer, and the
code whose G lies nearest 2 is kept. The fit sees DOUT only.

The DAC step follows the residue gain, so a gain error moves each code edge
by at most about (G / 2 - 1) VREF / 4, and the converter's own VREF sets its
full scale, which moves the edges much as a gain error does. The fit therefore
reads each code edge from a fine staircase and fits the edges to those of the
transfer with a free offset, input scale and DAC weight of bank B against bank
A (fit_gain_offset). G is the geometric mean of the two banks' slopes.

A capture file is CSV with the header line trim_code,vin_v,dout and one row a
conversion: the trim code (0 to 15), the differential DC level at VIN (V,
within +/-0.6 V) and DOUT (0 to 255).

    python3 -m adc_trim CAPTURES.csv [--out RESULT.json]
"""
import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from . import LSB, TRIM_CODES
from .transfer import code_edges


class TrimError(Exception):
    """Tester data that cannot be trimmed on."""


# ------------------------------------------------------------------------------
# Tester interface
# ------------------------------------------------------------------------------

class Tester:
    """What the trim needs of a tester: hold a code, convert DC levels."""

    def set_trim(self, code):
        raise NotImplementedError

    def convert(self, vin):
        """DOUT array for the differential DC levels vin (V) at the held code."""
        raise NotImplementedError


# ------------------------------------------------------------------------------
# Captures
# ------------------------------------------------------------------------------

HEADER = ("trim_code", "vin_v", "dout")
LEVEL_LIMIT_V = 0.6
MIN_LEVELS = 64
DOUT_CODES = range(256)


class Capture(NamedTuple):
    code: int
    vin_v: float
    dout: int


def capture(tester, codes=TRIM_CODES, levels=None):
    """Converts the levels at each code in turn; one Capture a conversion."""
    levels = trim_levels() if levels is None else np.asarray(levels, dtype=float)
    rows = []
    for code in codes:
        tester.set_trim(code)
        dout = np.asarray(tester.convert(levels))
        if dout.shape != levels.shape:
            raise TrimError(f"tester returned {dout.size} codes for {levels.size} levels at trim code {code}")
        if not np.all(np.isin(dout, DOUT_CODES)):
            raise TrimError(f"tester returned DOUT outside 0..255 or not an integer at trim code {code}")
        rows += [Capture(int(code), float(level), int(word)) for level, word in zip(levels, dout)]
    return rows


def write_captures(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for row in rows:
            writer.writerow((row.code, repr(float(row.vin_v)), row.dout))


# Python's own parsers also take underscores, words such as nan and non-ASCII
# digits, so a field must match a plain decimal number first.
INTEGER = re.compile(r"[+-]?[0-9]+")
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


def _integer(text, name, where, allowed):
    if not INTEGER.fullmatch(text):
        kind = "an integer" if NUMBER.fullmatch(text) else "a number"
        raise TrimError(f"{where}: {name} {text!r} is not {kind}")
    value = int(text)
    if value not in allowed:
        raise TrimError(f"{where}: {name} {value} outside {allowed.start}..{allowed.stop - 1}")
    return value


def _level(text, where):
    if not NUMBER.fullmatch(text):
        raise TrimError(f"{where}: vin_v {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise TrimError(f"{where}: vin_v {text!r} is not a finite number")
    if abs(value) > LEVEL_LIMIT_V:
        raise TrimError(f"{where}: vin_v {value} V outside +/-{LEVEL_LIMIT_V} V")
    return value


def read_captures(path):
    """Captures from a tester's CSV file, every row checked."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            lines = [(reader.line_num, cells) for cells in reader]
    except OSError as error:
        raise TrimError(f"cannot read captures: {error}") from error
    except (csv.Error, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: captures are not CSV text: {error}") from error

    if not lines:
        raise TrimError(f"{path}: empty file, no header line")
    number, cells = lines[0]
    if tuple(cell.strip() for cell in cells) != HEADER:
        raise TrimError(f"{path} line {number}: header {','.join(cells)!r}, expected {','.join(HEADER)!r}")

    rows, first_line = [], {}
    for number, cells in lines[1:]:
        where = f"{path} line {number}"
        if len(cells) != len(HEADER):
            raise TrimError(f"{where}: {len(cells)} fields, expected {len(HEADER)}")
        code = _integer(cells[0].strip(), "trim_code", where, TRIM_CODES)
        level = _level(cells[1].strip(), where)
        dout = _integer(cells[2].strip(), "dout", where, DOUT_CODES)
        first_line.setdefault(code, number)
        rows.append(Capture(code, level, dout))

    _check_codes(_by_code(rows), {code: f"{path} line {number}" for code, number in first_line.items()}, path)
    return rows


def _by_code(rows):
    groups = {}
    for row in rows:
        groups.setdefault(row.code, []).append(row)
    return {code: (np.array([row.vin_v for row in group]), np.array([row.dout for row in group]))
            for code, group in sorted(groups.items())}


def _check_codes(groups, origin=None, source=None):
    """Enough levels at every code and two codes at least. For the message, origin
    gives the line of each code's first capture and source names the file."""
    for code, (levels, _) in groups.items():
        distinct = np.unique(levels).size
        if distinct < MIN_LEVELS:
            where = f"{origin[code]}: " if origin else ""
            raise TrimError(f"{where}trim code {code} has {distinct} distinct levels, at least {MIN_LEVELS} needed")
    if len(groups) < 2:
        where = f"{source}: " if source else ""
        raise TrimError(f"{where}captures hold {len(groups)} trim code(s), at least two needed")


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def trim_levels(step_lsb=1 / 64, span_v=0.49):
    """Tester DC levels: a fine staircase over the range, short of the clamp."""
    return np.arange(-span_v, span_v + 1e-12, step_lsb * LSB)


# A gain error moves a code edge by at most about (G / 2 - 1) VREF / 4, a
# tenth of an LSB at 0.3 %, so the fit compares the code edges, each read to
# a fraction of the staircase's step, rather than the codes themselves.
MODEL_MARGIN_V = 0.05            # the transfer's edges are taken beyond the staircase by this much
WEIGHT_SPAN = 0.05               # bank B's DAC weight against bank A's is searched within 1 +/- this
DERIVATIVE_STEP = 1e-5           # of the gain and of the weight, for the edges' slopes
ITERATIONS = 40
HALVINGS = 30
LEAST_EDGES = 32


def _edges(codes, start, stop, edges):
    """Position (V) of each code edge j (DOUT j - 1 to j) in a uniform sweep of
    codes from start to stop: start plus the share of the sweep below j."""
    below = np.concatenate([[0], np.cumsum(np.bincount(codes, minlength=256))])
    return start + (stop - start) * below[edges] / codes.size


def _model_edges(gain, weight, start, stop, edges):
    """Edges (V) of the transfer at a residue gain in both banks and bank B's DAC
    weight against bank A's, over a margin wider than start to stop, so that an
    offset or a scale does not push an edge that the staircase holds out of it."""
    return code_edges(start - MODEL_MARGIN_V, stop + MODEL_MARGIN_V, gain=gain, dac_weight_b=weight)[edges]


def _fit_edges(measured, start, stop, edges, gain_span):
    """Least squares of the measured edges against a (model edges) + b, by
    Gauss-Newton steps in the gain, the weight, a and b, each step halved until
    the squared residual falls; the gain and the weight stay within their spans.
    Returns gain, weight, a and b; a fit still moving after ITERATIONS steps fails."""
    bounds = np.array([[2 - gain_span, 2 + gain_span], [1 - WEIGHT_SPAN, 1 + WEIGHT_SPAN]])

    def model(point):
        return _model_edges(point[0], point[1], start, stop, edges)

    def cost(point, linear):
        residual = measured - (linear[0] * model(point) + linear[1])
        return float(residual @ residual)

    point = np.array([2.0, 1.0])
    linear, *_ = np.linalg.lstsq(np.column_stack([model(point), np.ones(edges.size)]), measured, rcond=None)
    best = cost(point, linear)
    for _ in range(ITERATIONS):
        base = model(point)
        slopes = [(model(point + delta) - model(point - delta)) / (2 * DERIVATIVE_STEP)
                  for delta in np.eye(2) * DERIVATIVE_STEP]
        matrix = np.column_stack([linear[0] * slopes[0], linear[0] * slopes[1], base, np.ones(edges.size)])
        step, *_ = np.linalg.lstsq(matrix, measured - (linear[0] * base + linear[1]), rcond=None)
        for _ in range(HALVINGS):
            trial_point = np.clip(point + step[:2], bounds[:, 0], bounds[:, 1])
            trial_linear = linear + step[2:]
            trial = cost(trial_point, trial_linear)
            if trial < best:
                break
            step = step / 2
        else:
            break                                   # no step lowers the residual: the least squares
        moved = np.abs(trial_point - point).max()
        point, linear, best = trial_point, trial_linear, trial
        if moved < 1e-9:
            break
    else:
        raise TrimError(f"the fit still moves after {ITERATIONS} steps")
    for value, (low, high), name in zip(point, bounds, ("gain", "DAC weight of bank B against bank A")):
        if value - low < 1e-7 or high - value < 1e-7:
            raise TrimError(f"fitted {name} {value:.5f} at the edge of the search span {low:.3f} to {high:.3f}")
    return float(point[0]), float(point[1]), float(linear[0]), float(linear[1])


def fit_gain_offset(levels, codes, gain_span=0.03):
    """Residue gain, mid-scale offset (V) and input scale from DOUT at the DC
    levels of a uniform staircase.

    The converter turns a level x into the code of s x - offset, where the input
    scale s is its full scale against the nominal VREF. Each code edge, the
    level where DOUT passes from j - 1 to j, is read from the share of levels
    below j, and the edges are fitted by least squares to those of the transfer,
    shifted and scaled, with a residue gain G in both banks, searched within
    2 +/- gain_span, and a free DAC weight of bank B against bank A.

    DOUT gives each decision the weight w VREF / 2 over the product of the gains
    before it, so the edges hold the product of the two banks' gains, and the
    ratio of the banks' DAC weights only together with the ratio of their gains.
    G is therefore the geometric mean of the banks' slopes, whatever their DAC
    weights, and bank A's own DAC weight reads as input scale."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.shape != codes.shape or levels.size < MIN_LEVELS:
        raise TrimError(f"need at least {MIN_LEVELS} DC levels with one code each")
    if not np.all(np.isfinite(codes)) or codes.min() < 0 or codes.max() > 255 or np.any(codes != np.round(codes)):
        raise TrimError("DOUT outside 0..255 or not an integer")
    if not np.all(np.isfinite(levels)):
        raise TrimError("a DC level is not a number")
    distinct = np.unique(levels)
    if distinct.size < MIN_LEVELS:
        raise TrimError(f"{distinct.size} distinct DC levels, at least {MIN_LEVELS} needed")
    steps = np.diff(distinct)
    step = (distinct[-1] - distinct[0]) / (distinct.size - 1)
    if steps.max() > 1.01 * step or steps.min() < 0.99 * step:
        raise TrimError("the DC levels are not a uniform staircase")
    repeats = np.bincount(np.searchsorted(distinct, levels), minlength=distinct.size)
    if repeats.min() != repeats.max():
        raise TrimError("the DC levels are not converted the same number of times each")
    codes = codes.astype(np.int64)
    edges = np.arange(codes.min() + 2, codes.max() - 1)
    if edges.size < LEAST_EDGES:
        raise TrimError(f"DOUT spans {edges.size} inner code edges, at least {LEAST_EDGES} needed")
    start, stop = float(distinct[0] - step / 2), float(distinct[-1] + step / 2)
    measured = _edges(codes, start, stop, edges)
    gain, _, slope, shift = _fit_edges(measured, start, stop, edges, gain_span)
    return gain, float(shift / slope), float(1 / slope)


@dataclass
class TrimResult:
    code: int
    gain: float
    offset_v: float
    gains: dict = field(default_factory=dict)
    offsets_v: dict = field(default_factory=dict)
    scale: float = 1.0

    @property
    def gain_error_pct(self):
        return (self.gain / 2 - 1) * 100

    def as_dict(self):
        return {"trim_code": self.code, "gain": self.gain, "gain_error_pct": self.gain_error_pct,
                "offset_v": self.offset_v, "offset_lsb": self.offset_v / LSB,
                "gains": self.gains, "offsets_v": self.offsets_v, "input_scale": self.scale}


def trim_captures(captures):
    """Fits every code present and keeps the one nearest a gain of 2 (the lower code on a tie)."""
    groups = _by_code(captures)
    _check_codes(groups)
    gains, offsets, scales = {}, {}, {}
    for code, (levels, dout) in groups.items():
        try:
            gains[code], offsets[code], scales[code] = fit_gain_offset(levels, dout)
        except TrimError as error:
            raise TrimError(f"trim code {code}: {error}") from None
    best = min(gains, key=lambda code: (abs(gains[code] - 2), code))
    return TrimResult(best, gains[best], offsets[best], gains, offsets, scales[best])


def trim(tester, codes=TRIM_CODES, levels=None):
    """Captures every code on the tester, trims on them and leaves the tester at the kept code."""
    result = trim_captures(capture(tester, codes, levels))
    tester.set_trim(result.code)
    return result


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="adc_trim", description="Residue gain trim from tester captures.")
    parser.add_argument("captures", help="CSV with the header trim_code,vin_v,dout, one row a conversion")
    parser.add_argument("--out", help="write the result as JSON here")
    args = parser.parse_args(argv)
    try:
        result = trim_captures(read_captures(args.captures))
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2
    if args.out:
        with open(args.out, "w") as handle:
            json.dump(result.as_dict(), handle, indent=1)
    print(f"trim_code = {result.code}")
    print(f"trim_gain = {result.gain:.6f}")
    print(f"trim_offset_lsb = {result.offset_v / LSB:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

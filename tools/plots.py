#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    Datasheet curves from the last sign-off run
# ------------------------------------------------------------------------------
"""Every PNG is drawn into a scratch folder first, and the output folder
changes only when every curve could be drawn, so it never mixes two runs."""
import argparse
import json
import math
import os
import re
import shutil
import sys
import tempfile

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                           # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from adc_trim import TRIM_CODES                                           # noqa: E402
from cyclic_adc.linearity import LinearityError, ramp_histogram, sine_spectrum  # noqa: E402
from cyclic_adc.loop import double_injection                              # noqa: E402
from cyclic_adc.spice import BenchError                                   # noqa: E402
from cyclic_adc.state import read_columns                                 # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RATE_HZ = 1e6
SINE_CYCLES = 491
SINE_POINTS = 1024
SIZE_IN = (6, 3.5)
DPI = 90

EXTRACTED = "transistors, extracted core"
MODEL = "model with block parameters"

INTEGER = re.compile(r"[+-]?[0-9]+")
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


class PlotError(Exception):
    """A run file that is missing or cannot be read as the curve needs it."""


# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

def read_lines(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not text") from None
    if not lines:
        raise PlotError(f"{path} is empty")
    return lines


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise PlotError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return value


def integer(text, where):
    if not INTEGER.fullmatch(text):
        raise PlotError(f"{where}: {text!r} is not an integer")
    return int(text)


def read_codes(path):
    """Input samples (V) and DOUT of a model record, rows `vin_v code`."""
    samples, codes = [], []
    for index, line in enumerate(read_lines(path), 1):
        where = f"{path} line {index}"
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{where}: {len(fields)} fields, expected vin_v and code")
        samples.append(number(fields[0], where))
        codes.append(integer(fields[1], where))
    return np.array(samples), np.array(codes, dtype=np.int64)


PAIRS_HEADER = ("bank", "x_v", "y_v", "decision")


def read_pairs(path):
    """Residue pairs of each bank: {bank: (V(k), V(k+1) plus the bank's fitted DAC step)} in volts."""
    lines = read_lines(path)
    if tuple(lines[0].split()) != PAIRS_HEADER:
        raise PlotError(f"{path} line 1: header {lines[0]!r}, expected {' '.join(PAIRS_HEADER)!r}")
    banks = {"a": ([], []), "b": ([], [])}
    for index, line in enumerate(lines[1:], 2):
        where = f"{path} line {index}"
        fields = line.split()
        if len(fields) != 4:
            raise PlotError(f"{where}: {len(fields)} fields, expected {len(PAIRS_HEADER)}")
        if fields[0] not in banks:
            raise PlotError(f"{where}: bank {fields[0]!r}, expected a or b")
        if integer(fields[3], where) not in (-1, 0, 1):
            raise PlotError(f"{where}: decision {fields[3]} outside -1, 0, +1")
        banks[fields[0]][0].append(number(fields[1], where))
        banks[fields[0]][1].append(number(fields[2], where))
    pairs = {}
    for bank, (x, y) in banks.items():
        x = np.array(x)
        if x.size < 3 or np.ptp(x) < 0.1:
            raise PlotError(f"{path}: bank {bank} has {x.size} residues over {np.ptp(x) if x.size else 0:.3f} V, "
                            f"too few for a line")
        pairs[bank] = (x, np.array(y))
    return pairs


def read_trim(path):
    """Kept code and the fitted residue gain of every trim code from a trim result."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlotError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path} does not hold a JSON object")
    for key in ("trim_code", "gain", "gains"):
        if key not in data:
            raise PlotError(f"{path} has no '{key}'")

    code = data["trim_code"]
    if isinstance(code, bool) or not isinstance(code, int) or code not in TRIM_CODES:
        raise PlotError(f"{path}: trim_code {code!r} is not a code in 0..15")
    gains = data["gains"]
    expected = {str(value) for value in TRIM_CODES}
    if not isinstance(gains, dict) or set(gains) != expected:
        found = sorted(gains, key=str) if isinstance(gains, dict) else type(gains).__name__
        raise PlotError(f"{path}: gains must hold every code 0..15, found {found}")
    values = []
    for value in TRIM_CODES:
        gain = gains[str(value)]
        if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not 1.5 < gain < 2.5:
            raise PlotError(f"{path}: gain {gain!r} at code {value} is not a residue gain near 2")
        values.append(float(gain))
    kept = data["gain"]
    if isinstance(kept, bool) or not isinstance(kept, (int, float)) or not abs(kept - values[code]) <= 1e-9:
        raise PlotError(f"{path}: gain {data['gain']!r} is not the gain {values[code]} of the kept code {code}")
    return code, np.array(values)


def columns(path, names):
    try:
        scale, found = read_columns(path)
    except BenchError as error:
        raise PlotError(str(error)) from None
    lacking = [name for name in names if name not in found]
    if lacking:
        raise PlotError(f"{path} has no column {', '.join(lacking)}")
    if not all(np.all(np.isfinite(vector)) for vector in [scale] + [found[name] for name in names]):
        raise PlotError(f"{path} holds values that are not finite numbers")
    return scale, found


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def title(fig, text):
    fig.suptitle(text, fontsize=8)


# ------------------------------------------------------------------------------
# Curves of the MDAC
# ------------------------------------------------------------------------------

LOOPS = (("main", 2.0, "active-feedback loop"), ("buffer", 2.0, "A2 loop"),
         ("cm1", 1.0, "A1 CM loop"), ("cm2", 1.0, "A2 CM loop"))


def loop_plot(folder, out):
    """Loop gains from the injection files that the loop bench's last .ac (code 8) left in folder."""
    curves = []
    for name, injected, label in LOOPS:
        freq, volts = columns(os.path.join(folder, f"{name}_v.txt"), ("va", "vb"))
        freq_i, amps = columns(os.path.join(folder, f"{name}_i.txt"), ("id",))
        if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
            raise PlotError(f"{name}_v.txt and {name}_i.txt in {folder} hold different frequencies")
        curves.append((label, freq, double_injection(volts["va"], volts["vb"], amps["id"], injected - amps["id"])))

    fig, (gain, phase) = plt.subplots(1, 2, figsize=SIZE_IN)
    for label, freq, loop in curves:
        gain.semilogx(freq, 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), label=label)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("|T| (dB)")
    gain.set_ylim(-40, 40)
    gain.legend(fontsize=6)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    for axis in (gain, phase):
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(1e4, 1e10)
        axis.grid(linewidth=0.3)
    title(fig, f"Loop gains in the amplify phase, tt, trim code 8 ({EXTRACTED})")
    save(fig, out)


def sweep_plot(paths, out):
    """VO - VX over the slow sweeps of the loop bench (both decisions)."""
    sweeps = []
    for path in paths:
        time, found = columns(path, ("vo", "vx"))
        ramp = (time >= 400e-9) & (time <= 1400e-9)
        if ramp.sum() < 2:
            raise PlotError(f"{path} holds no points of the ramp from 400 to 1400 ns")
        sweeps.append((np.real(found["vo"][ramp]), np.real(found["vx"][ramp])))

    fig, axis = plt.subplots(figsize=SIZE_IN)
    for vo, vx in sweeps:
        axis.plot(vo, (vo - vx) * 1e3, color="C0")
    axis.set_xlabel("VO (V, differential)")
    axis.set_ylabel("VO - VX (mV)")
    axis.grid(linewidth=0.3)
    title(fig, f"A2 following VO over the residue range, tt, trim code 8 ({EXTRACTED})")
    save(fig, out)


def residue_plot(path, out, corner="tt"):
    """Residue transfer of each bank and its deviation from a straight line."""
    pairs = read_pairs(path)
    fig, (transfer, deviation) = plt.subplots(1, 2, figsize=SIZE_IN)
    for index, (bank, (x, y)) in enumerate(sorted(pairs.items())):
        gain, constant = np.polyfit(x, y, 1)
        colour = f"C{index}"
        transfer.plot(x, y, "o", color=colour, markersize=3, label=f"bank {bank.upper()}")
        deviation.plot(x, (y - gain * x - constant) * 1e3, "o", color=colour, markersize=3,
                       label=f"bank {bank.upper()}, G = {gain:.5f}")
    transfer.set_xlabel("V(k) (V)")
    transfer.set_ylabel("V(k+1) + fitted DAC step (V)")
    deviation.set_xlabel("V(k) (V)")
    deviation.set_ylabel("deviation from G x + c (mV)")
    for axis in (transfer, deviation):
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=6)
    title(fig, f"Residue transfer at the trimmed code, {corner} ({EXTRACTED})")
    save(fig, out)


def trim_plot(path, out, corner="tt"):
    """Fitted residue gain error of every trim code, the kept code marked."""
    code, gains = read_trim(path)
    errors = (gains / 2 - 1) * 100
    fig, axis = plt.subplots(figsize=SIZE_IN)
    axis.plot(list(TRIM_CODES), errors, "o-", markersize=3, label="fit of DOUT")
    axis.plot([code], [errors[code]], "s", color="C3", markersize=7, fillstyle="none",
              label=f"kept code {code}, {errors[code]:+.3f} %")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xticks(list(TRIM_CODES))
    axis.set_xlabel("TRIM[3:0]")
    axis.set_ylabel("residue gain error G/2 - 1 (%)")
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    title(fig, f"Trim fit, {corner} process at 1.2 V and 27 C (model tester, residues of the extracted core\n"
                f"at codes 0, 8 and 15)")
    save(fig, out)


# ------------------------------------------------------------------------------
# Curves of the model
# ------------------------------------------------------------------------------

def ramp_figures(path):
    _, codes = read_codes(path)
    try:
        return ramp_histogram(codes)
    except LinearityError as error:
        raise PlotError(f"{path}: {error}") from None


def sine_figures(path, cycles=SINE_CYCLES, points=SINE_POINTS):
    _, codes = read_codes(path)
    if codes.size != points:
        raise PlotError(f"{path}: {codes.size} conversions, expected {points}")
    try:
        return sine_spectrum(codes, cycles)
    except LinearityError as error:
        raise PlotError(f"{path}: {error}") from None


def worst(paths, measure, key):
    """The corner whose record gives the worst figure, with its figures. paths: {corner: file}."""
    if not paths:
        raise PlotError("no corner given")
    figures = {corner: measure(path) for corner, path in paths.items()}
    corner = key(figures)
    return corner, figures[corner]


def dnl_plot(paths, out):
    """DNL and INL of the ramp record at the corner of the worst DNL; returns that corner."""
    corner, found = worst(paths, ramp_figures, lambda figures: max(figures, key=lambda c: figures[c].dnl_lsb))
    codes = np.arange(1, found.dnl.size + 1)
    fig, (dnl, inl) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    dnl.vlines(codes, 0, found.dnl, linewidth=0.8)
    inl.plot(codes, found.inl, linewidth=0.8)
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    inl.set_xlim(0, 255)
    for axis in (dnl, inl):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.grid(linewidth=0.3)
    title(fig, f"Ramp histogram, {corner} ({MODEL})\nDNL {found.dnl_lsb:.3f} LSB, INL {found.inl_lsb:.3f} LSB, "
               f"{found.missing_codes} missing codes, {found.mean_hits:.1f} hits a code")
    save(fig, out)
    return corner, found.dnl_lsb


def spectrum_plot(paths, out, cycles=SINE_CYCLES, points=SINE_POINTS):
    """Spectrum of the sine record at the corner of the worst SNDR; returns that corner."""
    corner, found = worst(paths, lambda path: sine_figures(path, cycles, points),
                          lambda figures: min(figures, key=lambda c: figures[c].sndr_db))
    freq_khz = np.arange(found.spectrum_dbfs.size) * RATE_HZ / points / 1e3
    shown = found.spectrum_dbfs[1:]
    fig, axis = plt.subplots(figsize=SIZE_IN)
    axis.plot(freq_khz[1:], shown, linewidth=0.6)
    axis.set_ylim(max(shown.min() - 10, -160), 5)
    axis.set_xlim(0, RATE_HZ / 2e3)
    axis.set_xlabel("frequency (kHz), fs = 1 MHz")
    axis.set_ylabel("power (dBFS)")
    axis.grid(linewidth=0.3)
    title(fig, f"Output spectrum, {corner}, {cycles / points * RATE_HZ / 1e3:.1f} kHz at {found.signal_dbfs:.1f} dBFS, "
               f"{points} conversions ({MODEL})\nSNDR {found.sndr_db:.2f} dB, SFDR {found.sfdr_db:.2f} dB, "
               f"ENOB {found.enob:.2f}")
    save(fig, out)
    return corner, found.sndr_db


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def jobs(spec, corners):
    """(PNG name, drawing call) of every curve."""
    loop = os.path.join(spec, "loop", "tt")
    model = os.path.join(spec, "model")
    ramps = {corner: os.path.join(model, corner, "ramp_codes.txt") for corner in corners}
    sines = {corner: os.path.join(model, corner, "sine_codes.txt") for corner in corners}
    return (
        ("loop_gain_tt.png", lambda out: loop_plot(loop, out)),
        ("vo_vx_tt.png", lambda out: sweep_plot([os.path.join(loop, "sweep_low.txt"),
                                                 os.path.join(loop, "sweep_high.txt")], out)),
        ("residue_tt.png", lambda out: residue_plot(os.path.join(model, "tt", "residue_pairs.txt"), out)),
        ("dnl_inl.png", lambda out: dnl_plot(ramps, out)),
        ("spectrum.png", lambda out: spectrum_plot(sines, out)),
        ("trim_tt.png", lambda out: trim_plot(os.path.join(spec, "residue", "tt", "trim.json"), out)),
    )


def corner_list(text):
    corners = tuple(name.strip() for name in text.split(","))
    if not all(corners) or len(set(corners)) != len(corners):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of corners")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet curves from the last sign-off run.")
    parser.add_argument("spec", help="the run's spec folder, for example build/signoff/adc/spec")
    parser.add_argument("out", help="folder of the PNGs, for example doc/img")
    parser.add_argument("--corners", type=corner_list, default=CORNERS,
                        help="model corners to choose the worst from (default tt,ss_cold,ff_hot)")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.spec):
        print(f"plots: error: no run folder {args.spec}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=".plots_", dir=args.out)
    try:
        failures, notes = [], []
        for name, draw in jobs(args.spec, args.corners):
            try:
                note = draw(os.path.join(scratch, name))
            except PlotError as error:
                failures.append(f"{name}: {error}")
                continue
            if note:
                notes.append(f"{name} from {note[0]} ({note[1]:.3f})")
        if failures:
            for failure in failures:
                print(f"plots: error: {failure}", file=sys.stderr)
            print(f"plots: nothing written to {args.out}", file=sys.stderr)
            return 1
        for name in sorted(os.listdir(scratch)):
            os.replace(os.path.join(scratch, name), os.path.join(args.out, name))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    for note in notes:
        print(f"plots: {note}")
    print(f"plots: wrote {len(jobs(args.spec, args.corners))} curves to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

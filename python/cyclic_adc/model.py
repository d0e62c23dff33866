# ------------------------------------------------------------------------------
# model.py    Runs of the real-number model in Icarus Verilog
# ------------------------------------------------------------------------------
"""Conversions on the real-number model of the analog part (model/), with the
control logic rtl/cyclic_ctrl.sv deciding on its comparator outputs.

Each call is one vvp run of build/model/model_bench.vvp in a run folder that
the caller gives. The parameters go in as plusargs, the tracking table and the
DC levels as files in that folder, and the bench writes one line a conversion
with the input sample V(0) (before offset and noise) and DOUT.
"""
import math
import os
import re
import subprocess
from dataclasses import dataclass, fields

import numpy as np

from .spice import ROOT

TARGET = "model-build"
VVP = os.path.join(ROOT, "build", "model", "model_bench.vvp")
HEADER = "conversion sample_v dout"
TABLE_SIZE = 64                  # points of the tracking table that the bench takes
GAIN_RANGE = (1.5, 2.5)
DAC_WEIGHT_RANGE = (0.75, 1.25)
SEED_RANGE = (-2 ** 31, 2 ** 31 - 1)

# Coherent sine of the benches: 491 cycles (a prime) in 1024 conversions at
# 1 MS/s, 479.5 kHz, at -0.5 dBFS.
SINE_POINTS = 1024
SINE_CYCLES = 491
SINE_AMPLITUDE_V = 0.47


class ModelError(ValueError):
    """A model run that could not be built, run or read, or parameters it cannot take."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ModelParams:
    gain_a: float = 2.0
    gain_b: float = 2.0
    dac_weight_a: float = 1.0        # DAC step w G VREF / 2 of each bank, w = 1 when it follows the gain
    dac_weight_b: float = 1.0
    constant_a_v: float = 0.0
    constant_b_v: float = 0.0
    input_offset_v: float = 0.0
    vref_v: float = 0.5
    th_hi_v: float = 0.125
    th_lo_v: float = -0.125
    comparator_noise_v: float = 0.0
    sampled_noise_v: float = 0.0
    residue_noise_v: float = 0.0
    tau_vin_v: tuple = ()            # tracking table, VIN increasing; empty for an ideal sampler
    tau_s: tuple = ()
    seed: int = 1

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "seed":
                if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                    raise ModelError(f"seed must be an integer, not {value!r}")
                if not SEED_RANGE[0] <= value <= SEED_RANGE[1]:
                    raise ModelError(f"seed {value} does not fit 32 bits")
                object.__setattr__(self, "seed", int(value))
            elif item.name in ("tau_vin_v", "tau_s"):
                if isinstance(value, (str, bytes)) or not hasattr(value, "__iter__"):
                    raise ModelError(f"{item.name} must be a sequence of numbers, not {value!r}")
                object.__setattr__(self, item.name, tuple(number(item.name, entry) for entry in value))
            else:
                object.__setattr__(self, item.name, number(item.name, value))
        self.validate()

    def validate(self):
        for name in ("gain_a", "gain_b"):
            if not GAIN_RANGE[0] <= getattr(self, name) <= GAIN_RANGE[1]:
                raise ModelError(f"{name} = {getattr(self, name)} lies outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
        for name in ("dac_weight_a", "dac_weight_b"):
            if not DAC_WEIGHT_RANGE[0] <= getattr(self, name) <= DAC_WEIGHT_RANGE[1]:
                raise ModelError(f"{name} = {getattr(self, name)} lies outside {DAC_WEIGHT_RANGE[0]} to "
                                 f"{DAC_WEIGHT_RANGE[1]}")
        for name in ("comparator_noise_v", "sampled_noise_v", "residue_noise_v"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name)} is negative")
        if self.vref_v <= 0:
            raise ModelError(f"vref_v = {self.vref_v} is not positive")
        if not self.th_lo_v < self.th_hi_v:
            raise ModelError(f"th_lo_v = {self.th_lo_v} does not lie below th_hi_v = {self.th_hi_v}")
        if len(self.tau_vin_v) != len(self.tau_s):
            raise ModelError(f"the tracking table has {len(self.tau_vin_v)} VIN points and {len(self.tau_s)} taus")
        if len(self.tau_s) > TABLE_SIZE:
            raise ModelError(f"the tracking table has {len(self.tau_s)} points, more than {TABLE_SIZE}")
        if any(later <= earlier for earlier, later in zip(self.tau_vin_v, self.tau_vin_v[1:])):
            raise ModelError("the tracking table's VIN does not increase")
        if any(tau <= 0 for tau in self.tau_s):
            raise ModelError("the tracking table holds a tau that is not positive")


def number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    return value


SCALARS = ("gain_a", "gain_b", "dac_weight_a", "dac_weight_b", "constant_a_v", "constant_b_v", "input_offset_v", "vref_v",
           "th_hi_v", "th_lo_v", "comparator_noise_v", "sampled_noise_v", "residue_noise_v")


def plusargs(params, folder, name):
    """Plusargs of the parameters; the tracking table goes to NAME_tau.txt."""
    args = [f"+{field}={getattr(params, field)!r}" for field in SCALARS]
    args.append(f"+seed={params.seed}")
    if params.tau_s:
        path = os.path.join(folder, f"{name}_tau.txt")
        with open(path, "w") as handle:
            handle.writelines(f"{vin!r} {tau!r}\n" for vin, tau in zip(params.tau_vin_v, params.tau_s))
        args.append(f"+tau={name}_tau.txt")
    return args


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class ModelRun:
    codes: np.ndarray                # DOUT of each conversion, in order
    sampled_v: np.ndarray            # input sample V(0) of each, before offset and noise
    path: str                        # the bench's results


def build():
    """Builds the model bench if it is out of date; returns its path."""
    try:
        result = subprocess.run(["make", "-s", "-C", ROOT, TARGET], capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"make {TARGET} could not start: {error}") from None
    if result.returncode != 0:
        raise ModelError(f"make {TARGET} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return VVP


def read_results(path, count):
    """Codes and input samples from the bench's results, which must hold exactly
    count conversions numbered from 0."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"no model results: {error}") from None
    if not lines or lines[0].strip() != HEADER:
        raise ModelError(f"{path}: the first line is not '{HEADER}'")
    rows = lines[1:]
    if len(rows) != count:
        raise ModelError(f"{path}: {len(rows)} conversions, {count} asked for")
    codes = np.empty(count, dtype=np.int64)
    sampled = np.empty(count)
    for index, line in enumerate(rows):
        parts = line.split()
        try:
            if len(parts) != 3 or int(parts[0]) != index:
                raise ValueError
            sampled[index] = float(parts[1])
            codes[index] = int(parts[2])
        except ValueError:
            raise ModelError(f"{path}: line {index + 2} is garbled: {line!r}") from None
        if not math.isfinite(sampled[index]):
            raise ModelError(f"{path}: line {index + 2} holds a sample that is not a number")
        if not 0 <= codes[index] <= 255:
            raise ModelError(f"{path}: line {index + 2} holds code {codes[index]}, outside 0..255")
    return codes, sampled


def run(params, wave_args, count, folder, name, vvp=None):
    """One vvp run of count conversions in folder; its output goes to NAME.log."""
    if not isinstance(params, ModelParams):
        raise ModelError("the model takes a ModelParams")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise ModelError(f"run name {name!r} is not one word")
    params.validate()
    vvp = build() if vvp is None else vvp
    if not os.path.isfile(vvp):
        raise ModelError(f"no model build at {vvp}")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    out = f"{name}.txt"
    if os.path.exists(os.path.join(folder, out)):
        os.remove(os.path.join(folder, out))
    command = ["vvp", "-n", vvp] + wave_args + plusargs(params, folder, name) + [f"+out={out}"]
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ModelError(f"vvp could not start: {error}") from None
    if result.returncode != 0:
        with open(os.path.join(folder, f"{name}.log")) as log:
            tail = log.read()[-1500:]
        raise ModelError(f"the model run {name} failed (exit {result.returncode}):\n{tail}")
    codes, sampled = read_results(os.path.join(folder, out), count)
    return ModelRun(codes, sampled, os.path.join(folder, out))


def finite_vector(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds values that are not numbers")
    return values


def convert_dc(params, levels, folder, name="model_dc"):
    """One conversion a DC level (V), each level applied 20 ns after the previous sampling edge."""
    levels = finite_vector("levels", levels)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}_levels.txt"), "w") as handle:
        handle.writelines(f"{level!r}\n" for level in levels.tolist())
    return run(params, ["+wave=dc", f"+levels={name}_levels.txt"], levels.size, folder, name)


def convert_ramp(params, start_v, stop_v, count, folder, name="model_ramp"):
    """count conversions of a linear ramp, sampled at start_v first and at stop_v last."""
    start_v, stop_v = number("start_v", start_v), number("stop_v", stop_v)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise ModelError(f"a ramp needs an integer count of two or more, not {count!r}")
    return run(params, ["+wave=ramp", f"+start_v={start_v!r}", f"+stop_v={stop_v!r}", f"+count={int(count)}"],
               int(count), folder, name)


def convert_sine(params, amplitude_v, cycles, points, folder, offset_v=0.0, name="model_sine"):
    """points conversions of a coherent sine of cycles periods, f = cycles / points x 1 MHz."""
    amplitude_v, offset_v = number("amplitude_v", amplitude_v), number("offset_v", offset_v)
    for label, value in (("cycles", cycles), ("points", points)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
            raise ModelError(f"{label} must be a positive integer, not {value!r}")
    return run(params, ["+wave=sine", f"+amplitude_v={amplitude_v!r}", f"+offset_v={offset_v!r}",
                        f"+cycles={int(cycles)}", f"+points={int(points)}"], int(points), folder, name)


def ideal_samples(amplitude_v, cycles, points, offset_v=0.0):
    """Input samples of convert_sine's sine without tracking lag (V)."""
    return offset_v + amplitude_v * np.sin(2 * np.pi * cycles * np.arange(points) / points)

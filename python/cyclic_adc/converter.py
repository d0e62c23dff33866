# ------------------------------------------------------------------------------
# converter.py    Whole-converter runs for power_up and convert
# ------------------------------------------------------------------------------
"""Runs benches/converter.sp on the transistor converter with the logic in
d_cosim, and reads back its eight codes and its analog supply power."""
import os
import subprocess
import sys

from dataclasses import dataclass

import numpy as np

from adc_trim.transfer import dc_inputs

from . import spice
from .residue import read_conversions, read_waves, waves_control

PARENTS = ("spice/mdac.sp", "spice/adc_analog.sp")
VVP = os.path.join("build", "logic", "ctrl_cosim.vvp")


def make(target):
    result = subprocess.run(["make", "-s", "-C", spice.ROOT, target], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.BenchError(f"make {target} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return result.stdout


def trim_bits(code):
    if code not in range(16):
        raise spice.BenchError(f"trim code {code} outside 0..15")
    return " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(4))


RELTOL_RETRY = 1e-4
TMAX_RETRY = "0.5n"
VALID_AFTER_NS = 750.0           # falling edge of cycle 8 after the first sampling edge
VALID_WINDOW_NS = 20.0


def check_valid_times(name, figures, count):
    """Each code must come from its own VALID pulse, one conversion apart.

    A measure that fails in ngspice keeps its old value, so a missing pulse would
    otherwise repeat the code before it."""
    if "tsamp0_ns" not in figures:
        raise spice.BenchError(f"{name}: no first sampling time to place the VALID pulses")
    for index in range(1, count + 1):
        expected = figures["tsamp0_ns"] + VALID_AFTER_NS + 1000.0 * (index - 1)
        seen = figures[f"valid_ns_{index}"]
        if abs(seen - expected) > VALID_WINDOW_NS:
            raise spice.BenchError(f"{name}: VALID pulse {index} at {seen:.1f} ns, expected near {expected:.1f} ns")


def converter_job(name, folder, header, netlist, code, vin, ramp_s):
    """Deck and expected results of one converter run on the inputs vin."""
    body = spice.read(os.path.join(spice.ROOT, "benches", "converter.sp"))
    overrides = [f".param tramp={ramp_s:.4g} nconv={len(vin)} {trim_bits(code)}",
                 ".param " + " ".join(f"vin{index}={value:.6f}" for index, value in enumerate(vin))]
    expect = ["power_analog_mw", "tsamp0_ns"] + [f"{name}_{index}" for index in range(1, len(vin) + 1)
                                                 for name in ("code", "valid_ns")]
    return dict(name=name, deck_text=body, folder=folder, header=header, netlist=netlist, includes=PARENTS,
                overrides=overrides, control=waves_control(name, WAVES), expect=expect,
                tighter=[f".param reltol_tran={RELTOL_RETRY} tmax_tran={TMAX_RETRY}"])


WAVES = {"vo": "v(xadc.vop) - v(xadc.von)", "vi": "v(vinp) - v(vinn)", "vr": "v(vrefp) - v(vrefn)",
         "dhi": "v(dec_hi)", "dlo": "v(dec_lo)"}


@dataclass
class ConverterRun:
    codes: np.ndarray
    power_mw: float              # analog supply power over all conversions
    reversals: int               # d_cosim time reversals
    repeated: int                # runs repeated at the tighter reltol
    conversions: list            # residues and decisions of every conversion, in input order


def run_converter(name, folder, header, netlist, code, vin=None, ramp_s=1e-6, runs=2, supply=None):
    """The inputs shared out over `runs` converters, each from its own supply ramp,
    simulated side by side; returns a ConverterRun in input order."""
    vin = dc_inputs() if vin is None else np.asarray(vin, dtype=float)
    if vin.ndim != 1 or not 1 <= vin.size <= 8 * runs:
        raise spice.BenchError("the converter fixture takes one to eight inputs a run")
    make("cosim-build")
    link = os.path.join(folder, "ctrl_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.join(spice.ROOT, VVP), link)
    shares = [part for part in np.array_split(vin, runs) if part.size]
    jobs = [converter_job(f"{name}_{index}", folder, header, netlist, code, part, ramp_s)
            for index, part in enumerate(shares, start=1)]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    for job, part in zip(jobs, shares):
        progress(f"{job['name']} starts at {corner}, trim code {code}, inputs (mV) "
                 + " ".join(f"{value * 1e3:.1f}" for value in part))
    results = spice.run_all(jobs)
    for job, figures, part in zip(jobs, results, shares):
        check_valid_times(job["name"], figures, part.size)
    codes = np.concatenate([[figures[f"code_{index}"] for index in range(1, part.size + 1)]
                            for figures, part in zip(results, shares)]).astype(int)
    for job, figures, part in zip(jobs, results, shares):
        progress(f"{job['name']} ended at {corner}, codes "
                 + " ".join(str(int(figures[f"code_{index}"])) for index in range(1, part.size + 1)))
    power = sum(figures["power_analog_mw"] * part.size for figures, part in zip(results, shares)) / vin.size
    reversals = sum(figures["cosim_time_reversals"] for figures in results)
    supply = float(os.environ.get("SIGNOFF_VDD", "nan")) if supply is None else supply
    conversions = []
    for job, figures, part in zip(jobs, results, shares):
        time, columns = read_waves(folder, job["name"])
        conversions += read_conversions(columns, time, figures["tsamp0_ns"] * 1e-9, part.size, supply)
    return ConverterRun(codes, power, reversals, sum(figures["runs_repeated"] for figures in results), conversions)


def progress(text):
    """A line on standard error, which the bench's log takes at once, so that a
    caller can follow a long converter run."""
    print(f"converter: {text}", file=sys.stderr, flush=True)


def logic_power_uw():
    """Logic power from OpenSTA on the synthesised netlist at 10 MHz."""
    figures = spice.parse_figures(make("logic-power"))
    if "logic_power_uw" not in figures:
        raise spice.BenchError("the logic power run printed no logic_power_uw")
    return figures["logic_power_uw"]


def report(codes, errors, reversals, repeated):
    """Prints the codes and their errors (LSB) and the run counts of the converter."""
    for index, (code, error) in enumerate(zip(codes, errors), start=1):
        print(f"code_{index} = {code}")
        print(f"error_lsb_{index} = {error}")
    print(f"max_error_lsb = {np.abs(errors).max()}")
    print(f"cosim_time_reversals = {reversals}")
    print(f"runs_repeated = {repeated}")

# ------------------------------------------------------------------------------
# blocks.py    Model parameters from the product's block runs
# ------------------------------------------------------------------------------
"""Parameters of the real-number model from the fixture runs of the benches,
and the trim tester that runs the model.

Each bank's residue is fitted as V(k+1) = G (V(k) - w D(k+1) VREF / 2) + c over
its recirculated residues, the fit of the residue bench with a free DAC term:
the DAC charge passes through the same amplifier as the held sample, so its
step follows the gain, and w is 1 when it does so exactly. The fixture's six
residues a bank at one code do not determine a curvature as well. The first
residue of bank A, which follows the input sample, gives the input offset
instead of a constant."""
import json
import os
from dataclasses import fields, replace

import numpy as np

from adc_trim.trim import Tester, TrimError, capture, read_captures, trim_captures, trim_levels, write_captures
from adc_trim import TRIM_CODES, RESET_CODE
from . import spice
from .model import ModelParams, convert_dc
from .residue import (INPUTS, TESTER_CODES, at_trim_conditions, bank_pairs, fit_slope, fixture_job, read_fixture,
                      residue_gain)

# A StrongARM's noise does not show in .noise, and ngspice's devices are silent
# in transient, so the model takes an assumed input-referred noise for each
# comparator. With 1.5-bit redundancy it reaches the code only through D8.
COMPARATOR_NOISE_V = 1e-3


def residue_params(conversions):
    """Residue fields of ModelParams from one code's conversions, and the worse fit
    residual (V): the residue bench's fit of both banks, without its coverage check."""
    fit = residue_gain(conversions, coverage=False)
    values = {"gain_a": fit.gain_a, "gain_b": fit.gain_b, "dac_weight_a": fit.dac_a, "dac_weight_b": fit.dac_b,
              "constant_a_v": -fit.offset_a_v * fit.gain_a, "constant_b_v": -fit.offset_b_v * fit.gain_b,
              "input_offset_v": fit.offset_v,
              "vref_v": float(np.mean([conversion.vref for conversion in conversions]))}
    return values, fit.residual_v


def code_conversions(run, codes, inputs_per_code):
    """The conversions of each code of a fixture run, in the order the run made them."""
    return {code: run.conversions[index * inputs_per_code:(index + 1) * inputs_per_code]
            for index, code in enumerate(codes)}


# ------------------------------------------------------------------------------
# Trim tester on the model
# ------------------------------------------------------------------------------

def interpolate(by_code, code):
    """ModelParams at a trim code, each number linear in the code between the fitted codes."""
    codes = sorted(by_code)
    numbers = {}
    for item in fields(ModelParams):
        first = getattr(by_code[codes[0]], item.name)
        if isinstance(first, float):
            numbers[item.name] = float(np.interp(code, codes, [getattr(by_code[c], item.name) for c in codes]))
    return replace(by_code[codes[0]], **numbers)


class ModelTester(Tester):
    """A tester whose device is the real-number model, with the residues fitted
    at a few trim codes (0 and 15 at least) and interpolated in between, as the
    tail share steps linearly with the code."""

    def __init__(self, by_code, folder):
        if min(by_code) != min(TRIM_CODES) or max(by_code) != max(TRIM_CODES):
            raise TrimError("the model tester needs fitted residues at both end codes 0 and 15")
        self.by_code = dict(by_code)
        self.folder = folder
        self.code = RESET_CODE

    def set_trim(self, code):
        if code not in TRIM_CODES:
            raise TrimError(f"trim code {code} outside 0..15")
        self.code = code

    def convert(self, vin):
        params = interpolate(self.by_code, self.code)
        return convert_dc(params, vin, self.folder, name=f"tester_code{self.code}").codes


def model_trim(by_code, folder):
    """The product trim on the model tester: captures written as a tester writes
    them, then read back and fitted as the trim command does."""
    tester = ModelTester(by_code, folder)
    path = os.path.join(folder, "captures.csv")
    write_captures(path, capture(tester, TRIM_CODES, trim_levels()))
    return trim_captures(read_captures(path))


# ------------------------------------------------------------------------------
# Fixture runs to model parameters
# ------------------------------------------------------------------------------

def tester_params(run):
    """ModelParams at each tester code of a tester run (residues only)."""
    by_code = {}
    for code, conversions in code_conversions(run, TESTER_CODES, len(INPUTS)).items():
        values, _ = residue_params(conversions)
        by_code[code] = ModelParams(**values)
    return by_code


def trim_from(run, folder):
    """The trim on the model tester built from a tester run; its result goes to folder/trim.json."""
    result = model_trim(tester_params(run), folder)
    with open(os.path.join(folder, "trim.json"), "w") as handle:
        json.dump(result.as_dict(), handle, indent=1)
    return result


def corner_conversions(tester_run, code, header, netlist, folder, supply, temp):
    """Conversions at the corner with the code held, from the tester run where the
    corner is the trim condition and holds that code, else from a run of its own;
    also the count of runs repeated at the tighter reltol."""
    if at_trim_conditions(supply, temp) and code in TESTER_CODES:
        return code_conversions(tester_run, TESTER_CODES, len(INPUTS))[code], 0
    job = fixture_job("held", folder, header, netlist, (code,))
    figures = spice.run_all([job])[0]
    return read_fixture(job, figures, (code,), supply).conversions, figures["runs_repeated"]


def write_pairs(path, conversions):
    """Each bank's residue pairs (V(k), V(k+1) + s D(k+1) VREF), with the DAC
    step s D VREF of the bank's fit with a free DAC term added back, and the
    decisions, for plots."""
    with open(path, "w") as handle:
        handle.write("bank x_v y_v decision\n")
        for bank in ("a", "b"):
            x, y, decisions, step = bank_pairs(conversions, bank)
            gain, dac_weight, _, _ = fit_slope(x, y, step)
            for held, residue, decided, dac in zip(x, y, decisions, step):
                handle.write(f"{bank} {held:.7f} {residue + dac_weight * gain / 2 * dac:.7f} {decided}\n")

# ------------------------------------------------------------------------------
# test_dac_step.py    Residue gain read as the slope when the DAC step follows the gain
# ------------------------------------------------------------------------------
"""In the MDAC the DAC charge passes through the same closed loop as the held
sample, so a stage forms r' = G (r - D VREF / 2): the DAC step scales with the
residue gain G. The trim and the residue fit must read G, the slope of that
transfer, within a tenth of a planted gain error of +/-0.4 %. The transfer is
written out here, apart from the product's own, so that a product transfer
that holds the DAC step at VREF cannot agree with it by construction."""
import numpy as np
import pytest

from adc_trim.trim import fit_gain_offset, trim, Tester, trim_levels
from cyclic_adc.residue import INPUTS, Conversion, residue_gain

VREF = 0.5
ERRORS_PCT = (+0.4, -0.4)


def stage_residues(vin, gain_a, gain_b, offset_v=0.0):
    """Residues V(0..7) and decisions D(1..8) of one conversion, r' = G (r - D VREF / 2)."""
    residues, decisions = [vin - offset_v], []
    for k in range(8):
        value = residues[-1]
        level = 1 if value > VREF / 4 else (-1 if value < -VREF / 4 else 0)
        decisions.append(level)
        if k < 7:
            gain = gain_a if k % 2 == 0 else gain_b
            residues.append(gain * (value - level * VREF / 2))
    return np.array(residues), np.array(decisions)


def dout(vin, gain, offset_v=0.0):
    """DOUT of the logic's sum S = sum(D_i 2^(7-i), i = 1..7) + D8 / 2 on these decisions."""
    codes = []
    for level in np.atleast_1d(vin):
        _, decisions = stage_residues(level, gain, gain, offset_v)
        twice_sum = int(sum(int(d) * 2 ** (7 - i) for i, d in enumerate(decisions)))
        codes.append(min(max((twice_sum + 256) // 2, 0), 255))
    return np.array(codes)


class ScalingTester(Tester):
    """A device whose residue gain steps with the code and whose DAC step follows it."""

    def __init__(self, error_pct, step_pct=-0.06):
        self.error_pct, self.step_pct, self.code = error_pct, step_pct, 8

    def gain(self, code):
        return 2 * (1 + (self.error_pct + self.step_pct * (code - 8)) / 100)

    def set_trim(self, code):
        self.code = code

    def convert(self, vin):
        return dout(vin, self.gain(self.code))


@pytest.mark.parametrize("error_pct", ERRORS_PCT)
def test_trim_fit_reads_the_slope(error_pct):
    levels = trim_levels()
    gain = 2 * (1 + error_pct / 100)
    fitted, _, _ = fit_gain_offset(levels, dout(levels, gain))
    assert (fitted / 2 - 1) * 100 == pytest.approx(error_pct, abs=abs(error_pct) / 10)


@pytest.mark.parametrize("error_pct, code", [(+0.3, 13), (-0.3, 3)])
def test_trim_keeps_the_code_of_the_slope(error_pct, code):
    assert trim(ScalingTester(error_pct)).code == code


@pytest.mark.parametrize("error_a, error_b", [ERRORS_PCT, ERRORS_PCT[::-1]])
def test_residue_fit_reads_each_bank_slope(error_a, error_b):
    gain_a, gain_b = 2 * (1 + error_a / 100), 2 * (1 + error_b / 100)
    conversions = []
    for vin in INPUTS:
        residues, decisions = stage_residues(vin, gain_a, gain_b)
        conversions.append(Conversion(residues, decisions, np.full(8, VREF)))
    found = residue_gain(conversions)
    assert found.error_a_pct() == pytest.approx(error_a, abs=abs(error_a) / 10)
    assert found.error_b_pct() == pytest.approx(error_b, abs=abs(error_b) / 10)

# ------------------------------------------------------------------------------
# test_blocks.py    Model parameters from fixture residues, model tester
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from cyclic_adc import VREF
from cyclic_adc.blocks import ModelTester, interpolate, model_trim, residue_params
from cyclic_adc.model import ModelParams
from cyclic_adc.residue import INPUTS, Conversion, ResidueError


def conversion(vin, gain_a, gain_b, constant_a=0.0, constant_b=0.0, offset=0.0, dac_a=1.0, dac_b=1.0):
    """One conversion of an ideal-threshold converter with the given banks: each
    forms G (x - w D VREF / 2) + c, with its DAC weight w."""
    residues, decisions = [vin], []
    for k in range(8):
        level = 1 if residues[k] > VREF / 4 else (-1 if residues[k] < -VREF / 4 else 0)
        decisions.append(level)
        if k == 7:
            break
        bank_a = k % 2 == 0
        gain, dac = (gain_a, dac_a) if bank_a else (gain_b, dac_b)
        x = residues[k] - offset if k == 0 else residues[k]
        constant = 0.0 if k == 0 else (constant_a if bank_a else constant_b)
        residues.append(gain * (x - dac * level * VREF / 2) + constant)
    return Conversion(np.array(residues), np.array(decisions), np.full(8, VREF))


def conversions(inputs=np.linspace(-0.47, 0.47, 9), **banks):
    return [conversion(vin, **banks) for vin in inputs]


# ------------------------------------------------------------------------------
# Residue parameters
# ------------------------------------------------------------------------------

def test_banks_kept_apart():
    values, residual = residue_params(conversions(gain_a=2.004, gain_b=1.996))
    assert values["gain_a"] == pytest.approx(2.004, abs=1e-9)
    assert values["gain_b"] == pytest.approx(1.996, abs=1e-9)
    swapped, _ = residue_params(conversions(gain_a=1.996, gain_b=2.004))
    assert swapped["gain_a"] == pytest.approx(1.996, abs=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize("dac_a, dac_b", [(0.996, 1.003), (1.003, 0.996)])
def test_dac_weight_of_each_bank_on_the_fixture_inputs(dac_a, dac_b):
    values, residual = residue_params(conversions(inputs=INPUTS, gain_a=2.008, gain_b=1.992, dac_a=dac_a,
                                                  dac_b=dac_b))
    assert values["gain_a"] == pytest.approx(2.008, abs=1e-9)
    assert values["gain_b"] == pytest.approx(1.992, abs=1e-9)
    assert values["dac_weight_a"] == pytest.approx(dac_a, abs=1e-9)
    assert values["dac_weight_b"] == pytest.approx(dac_b, abs=1e-9)
    assert residual < 1e-9


def test_constants_and_input_offset():
    values, _ = residue_params(conversions(gain_a=2.003, gain_b=1.998, constant_a=0.001, constant_b=-0.003,
                                           offset=0.002))
    assert values["constant_a_v"] == pytest.approx(0.001, abs=1e-9)
    assert values["constant_b_v"] == pytest.approx(-0.003, abs=1e-9)
    assert values["input_offset_v"] == pytest.approx(0.002, abs=1e-9)
    assert values["vref_v"] == VREF


def test_garbled_residues_fail():
    garbled = conversions(gain_a=2.0, gain_b=2.0)
    garbled[2].residues[4] = np.nan
    with pytest.raises(ResidueError):
        residue_params(garbled)
    with pytest.raises(ResidueError):
        residue_params(conversions(inputs=(0.05, 0.06), gain_a=2.0, gain_b=2.0))


# ------------------------------------------------------------------------------
# Model tester
# ------------------------------------------------------------------------------

def test_interpolation_is_linear_in_the_code():
    by_code = {0: ModelParams(gain_a=1.99, gain_b=2.0), 15: ModelParams(gain_a=2.02, gain_b=2.0)}
    assert interpolate(by_code, 10).gain_a == pytest.approx(1.99 + 0.03 * 10 / 15)
    assert interpolate(by_code, 0) == by_code[0]


def test_tester_needs_both_end_codes(tmp_path):
    with pytest.raises(Exception, match="both end codes"):
        ModelTester({0: ModelParams(), 8: ModelParams()}, str(tmp_path))


@pytest.mark.parametrize("error_at_8, expected", [(+0.003, 12), (-0.003, 4)])
def test_model_trim_centres_a_planted_error(tmp_path, error_at_8, expected):
    """Gains that fall by 0.075 % a code through a planted error at code 8."""
    step = 0.00075 * 2
    by_code = {code: ModelParams(gain_a=2 * (1 + error_at_8) - step * (code - 8),
                                 gain_b=2 * (1 + error_at_8) - step * (code - 8)) for code in (0, 8, 15)}
    result = model_trim(by_code, str(tmp_path))
    assert result.code == expected
    assert abs(result.gain - 2) < step
    assert (tmp_path / "captures.csv").exists()

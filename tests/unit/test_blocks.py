# ------------------------------------------------------------------------------
# test_blocks.py    Model parameters from fixture residues, model tester
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from cyclic_adc import VREF
from cyclic_adc.blocks import ModelTester, fit_cubic, interpolate, model_trim, residue_params
from cyclic_adc.model import ModelParams
from cyclic_adc.residue import Conversion, ResidueError


def conversion(vin, gain_a, gain_b, cubic=0.0, constant_a=0.0, constant_b=0.0, offset=0.0, dac_a=1.0, dac_b=1.0):
    """One conversion of an ideal-threshold converter with the given banks: each
    amplifies z = x - w D VREF / 2, with its DAC weight w, as G z + c3 z^3 + c."""
    residues, decisions = [vin], []
    for k in range(8):
        level = 1 if residues[k] > VREF / 4 else (-1 if residues[k] < -VREF / 4 else 0)
        decisions.append(level)
        if k == 7:
            break
        bank_a = k % 2 == 0
        gain, dac = (gain_a, dac_a) if bank_a else (gain_b, dac_b)
        x = residues[k] - offset if k == 0 else residues[k]
        z = x - dac * level * VREF / 2
        constant = 0.0 if k == 0 else (constant_a if bank_a else constant_b)
        residues.append(gain * z + cubic * z ** 3 + constant)
    return Conversion(np.array(residues), np.array(decisions), np.full(8, VREF))


def conversions(**banks):
    return [conversion(vin, **banks) for vin in np.linspace(-0.47, 0.47, 9)]


# ------------------------------------------------------------------------------
# Cubic fit
# ------------------------------------------------------------------------------

def test_cubic_fit_recovers_known_terms():
    x = np.linspace(-0.5, 0.5, 21)
    gain, cubic, constant, residual = fit_cubic(x, 2.01 * x - 0.04 * x ** 3 + 0.002)
    assert gain == pytest.approx(2.01, abs=1e-9)
    assert cubic == pytest.approx(-0.04, abs=1e-9)
    assert constant == pytest.approx(0.002, abs=1e-12)
    assert residual < 1e-12
    assert fit_cubic(x, 2 * x - 0.08 * x ** 3)[1] == pytest.approx(-0.08, abs=1e-9)


@pytest.mark.parametrize("x, y", [
    ([0.1, 0.2, 0.3], [0.2, 0.4, 0.6]),                              # too few
    (np.linspace(-0.05, 0.05, 9), np.linspace(-0.1, 0.1, 9)),         # too narrow
    (np.linspace(-0.5, 0.5, 9), [np.nan] + [0.0] * 8),                # not numbers
    (np.linspace(-0.5, 0.5, 9), np.zeros(8)),                         # lengths differ
])
def test_cubic_fit_refuses_bad_pairs(x, y):
    with pytest.raises(ResidueError):
        fit_cubic(x, y)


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


def test_dac_step_follows_the_gain():
    # the bank amplifies z = x - D VREF / 2, so a gain error scales the DAC step too
    values, residual = residue_params(conversions(gain_a=2.008, gain_b=1.992))
    assert values["gain_a"] == pytest.approx(2.008, abs=1e-9)
    assert values["gain_b"] == pytest.approx(1.992, abs=1e-9)
    assert residual < 1e-9
    held, _ = residue_params(conversions(gain_a=2.008, gain_b=1.992, dac_a=2 / 2.008, dac_b=2 / 1.992))
    assert abs(held["gain_a"] - 2.008) > 1e-3


def test_constants_cubic_and_input_offset():
    values, _ = residue_params(conversions(gain_a=2.0, gain_b=2.0, cubic=-0.02, constant_a=0.001,
                                           constant_b=-0.003, offset=0.002))
    assert values["cubic_a"] == pytest.approx(-0.02, abs=1e-9)
    assert values["cubic_b"] == pytest.approx(-0.02, abs=1e-9)
    assert values["constant_a_v"] == pytest.approx(0.001, abs=1e-9)
    assert values["constant_b_v"] == pytest.approx(-0.003, abs=1e-9)
    assert values["input_offset_v"] == pytest.approx(0.002, abs=1e-5)
    assert values["vref_v"] == VREF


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

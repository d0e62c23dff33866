# ------------------------------------------------------------------------------
# test_dac_weight.py    Residue gain read whatever the banks' DAC weights
# ------------------------------------------------------------------------------
"""Each bank forms r' = G (r - w D VREF / 2), where the DAC weight w is 1 when
the DAC step follows the residue gain exactly. Bank A forms the residues of
cycles 1, 3, 5 and 7 and bank B those of cycles 2, 4 and 6. A difference
between the banks' DAC weights must not read as a gain error, and the trim must
keep the code that the banks' slopes put. DOUT sets each decision's weight
w VREF / 2 / (product of the gains before it), so it gives the product of the
two banks' gains, not each gain apart from the weights: the trim reads the
geometric mean of the two slopes, which is each bank's slope when they are
equal. The transfer is written out here, apart from the product's own."""
import numpy as np
import pytest

from adc_trim.trim import Tester, TrimError, fit_gain_offset, trim, trim_levels

VREF = 0.5


def dout(vin, error_a_pct, error_b_pct, weight_a=1.0, weight_b=1.0):
    """DOUT of the logic's sum S = sum(D_i 2^(7-i), i = 1..7) + D8 / 2, each bank
    forming r' = G (r - w D VREF / 2)."""
    gains = (2 * (1 + error_a_pct / 100), 2 * (1 + error_b_pct / 100))
    weights = (weight_a, weight_b)
    codes = []
    for level in np.atleast_1d(vin):
        value, twice_sum = float(level), 0
        for k in range(8):
            decision = 1 if value > VREF / 4 else (-1 if value < -VREF / 4 else 0)
            twice_sum += decision * 2 ** (7 - k)
            value = gains[k % 2] * (value - weights[k % 2] * decision * VREF / 2)
        codes.append(min(max((twice_sum + 256) // 2, 0), 255))
    return np.array(codes)


def fitted_error_pct(error_a_pct, error_b_pct, weight_a=1.0, weight_b=1.0):
    levels = trim_levels()
    gain, _, _ = fit_gain_offset(levels, dout(levels, error_a_pct, error_b_pct, weight_a, weight_b))
    return (gain / 2 - 1) * 100


@pytest.mark.parametrize("weight_a, weight_b", [(0.9985, 1.0), (1.0, 0.9985)])
def test_unequal_dac_weights_do_not_read_as_gain(weight_a, weight_b):
    assert fitted_error_pct(+0.20, +0.20, weight_a, weight_b) == pytest.approx(+0.20, abs=0.02)


def test_a_common_dac_weight_does_not_read_as_gain():
    assert fitted_error_pct(0.0, 0.0, 0.9985, 0.9985) == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("error_a, error_b", [(+0.3, 0.0), (0.0, +0.3)])
def test_unequal_banks_read_as_their_mean(error_a, error_b):
    assert fitted_error_pct(error_a, error_b) == pytest.approx(+0.15, abs=0.02)


class BankTester(Tester):
    """A device whose two banks' gains step together with the code, each bank
    with its own DAC weight."""

    def __init__(self, code, error_a_pct, error_b_pct, weight_a, weight_b, step_pct):
        self.at, self.errors, self.weights, self.step = code, (error_a_pct, error_b_pct), (weight_a, weight_b), step_pct
        self.code = 8

    def set_trim(self, code):
        self.code = code

    def convert(self, vin):
        move = self.step * (self.code - self.at)
        return dout(vin, self.errors[0] + move, self.errors[1] + move, *self.weights)


# Each device: the code its slopes put, the banks' slopes at that code (%),
# their DAC weights and the slopes' step a code (%). The first two read +0.20 %
# at the reset code 8, as in the fit's tests above. The last two hold the
# slopes and weights of two mismatch samples of the ss process at 1.2 V and
# 27 C, read on the whole converter with the extracted core.
DEVICES = [
    (12, 0.0, 0.0, 0.9985, 1.0, -0.05),
    (12, 0.0, 0.0, 1.0, 0.9985, -0.05),
    (6, -0.025, +0.040, 0.9987, 0.9997, +0.051),
    (1, -0.044, +0.063, 0.9985, 0.9999, +0.060),
]


@pytest.mark.parametrize("code, error_a, error_b, weight_a, weight_b, step", DEVICES)
def test_trim_keeps_the_code_of_the_slopes(code, error_a, error_b, weight_a, weight_b, step):
    assert trim(BankTester(code, error_a, error_b, weight_a, weight_b, step)).code == code


def test_weights_beyond_the_span_fail():
    levels = trim_levels()
    with pytest.raises(TrimError, match="edge of the search span"):
        fit_gain_offset(levels, dout(levels, 0.0, 0.0, 0.94, 1.0))


def test_a_fit_that_still_moves_fails(monkeypatch):
    import adc_trim.trim as trim_module
    monkeypatch.setattr(trim_module, "ITERATIONS", 1)
    levels = trim_levels()
    with pytest.raises(TrimError, match="still moves"):
        fit_gain_offset(levels, dout(levels, +0.20, +0.20, 0.9985, 1.0))

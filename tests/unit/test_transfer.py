# ------------------------------------------------------------------------------
# test_transfer.py    Redundancy sum and transfer of the converter
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from adc_trim import LSB
from adc_trim.transfer import code_centre, convert, dc_inputs, dout_from_decisions, ideal_code


def test_ideal_gain_gives_ideal_codes():
    vin = np.linspace(-0.5, 0.5, 40001)
    assert np.array_equal(convert(vin), ideal_code(vin))


def test_dout_formula_known_words():
    assert dout_from_decisions([0] * 8) == 128
    assert dout_from_decisions([1] * 8) == 255
    assert dout_from_decisions([-1] * 8) == 0
    assert dout_from_decisions([1, 0, 0, 0, 0, 0, 0, 0]) == 192
    assert dout_from_decisions([-1, 1, 0, 0, 0, 0, 0, 0]) == 96
    assert dout_from_decisions([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    assert dout_from_decisions([0, 0, 0, 0, 0, 0, 0, -1]) == 127


def test_dc_inputs_sit_at_code_centres():
    assert list(ideal_code(dc_inputs())) == [13, 46, 79, 112, 145, 178, 211, 243]
    assert abs(dc_inputs()[-1] - 0.450) < 1e-3 and abs(dc_inputs()[0] + 0.448) < 1e-3
    assert np.allclose(ideal_code(code_centre(np.arange(256)) + 0.49 * LSB), np.arange(256))


def test_gain_error_moves_codes_by_sign():
    vin = np.linspace(-0.49, 0.49, 8001)
    high = convert(vin, gain=2.02) - ideal_code(vin)
    low = convert(vin, gain=1.98) - ideal_code(vin)
    assert high.max() >= 1 and low.min() <= -1
    assert np.mean(high[vin > 0.3]) > 0 > np.mean(low[vin > 0.3])


def test_offset_shifts_codes():
    vin = code_centre(np.arange(20, 230))
    assert np.all(convert(vin, offset=LSB) - ideal_code(vin) == -1)
    assert np.all(convert(vin, offset=-LSB) - ideal_code(vin) == 1)


def test_wrong_decision_count_fails():
    with pytest.raises(ValueError):
        dout_from_decisions([0] * 7)

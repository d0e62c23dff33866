# ------------------------------------------------------------------------------
# test_transfer.py    Redundancy sum and transfer of the converter
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from adc_trim import LSB
from adc_trim import VREF
from adc_trim.transfer import code_centre, code_edges, convert, dc_inputs, dout_from_decisions, ideal_code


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


def test_code_edges_of_the_ideal_transfer():
    edges = code_edges(-0.55, 0.55)
    inner = np.arange(1, 256)
    assert np.allclose(edges[inner], (inner - 128.25) / 128 * VREF, atol=1e-12)
    assert edges[0] == -0.55 and edges[256] == pytest.approx(0.55, abs=1e-12)


@pytest.mark.parametrize("gain_a, gain_b, weight_a, weight_b",
                         [(2.006, 1.996, 0.9985, 1.0), (1.996, 2.006, 1.0, 0.9985)])
def test_code_edges_follow_the_sweep(gain_a, gain_b, weight_a, weight_b):
    """Exact edges against the share of a dense sweep below each code."""
    start, stop, delta = -0.5, 0.5, LSB / 4096
    sweep = np.arange(start + delta / 2, stop, delta)
    codes = convert(sweep, gain=gain_a, gain_b=gain_b, dac_weight_a=weight_a, dac_weight_b=weight_b)
    swept = start + delta * np.concatenate([[0], np.cumsum(np.bincount(codes, minlength=256))])
    exact = code_edges(start, stop, gain=gain_a, gain_b=gain_b, dac_weight_a=weight_a, dac_weight_b=weight_b)
    assert np.abs(exact - swept).max() < LSB / 1000
    # a weight below 1 in bank A moves the edges as a smaller DAC step does
    assert not np.allclose(exact, code_edges(start, stop, gain=gain_a, gain_b=gain_b), atol=LSB / 100)

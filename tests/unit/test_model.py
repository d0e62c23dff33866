# ------------------------------------------------------------------------------
# test_model.py    Real-number model of the analog part in Icarus
# ------------------------------------------------------------------------------
import os

import numpy as np
import pytest
from conftest import CASES

from adc_trim import LSB
from adc_trim.transfer import code_centre, convert, ideal_code
from cyclic_adc import model
from cyclic_adc.model import (ModelError, ModelParams, convert_dc, convert_ramp, convert_sine, ideal_samples,
                              read_results, run)

# DC levels across the range and past both ends, off every decision edge
LEVELS = np.linspace(-0.53, 0.53, 401) + 0.1234 * LSB
MIDDLE = code_centre(np.arange(20, 236, 3))
CENTRES = code_centre(np.arange(256))


def reference_codes(params, vin, first_constant=False):
    """The model's residue equations in numpy, in the bench's order of operations.
    The first decision is taken on VIN through the comparator mux, ahead of the
    input offset, which the sample carries."""
    residue = np.asarray(vin, dtype=float) - params.input_offset_v
    first = not first_constant
    decisions = []
    for stage in range(1, 9):
        compared = np.asarray(vin, dtype=float) if stage == 1 else residue
        decision = np.where(compared > params.th_hi_v, 1, np.where(compared > params.th_lo_v, 0, -1))
        decisions.append(decision)
        if stage % 2 == 1:
            gain, dac, constant = params.gain_a, params.dac_weight_a, params.constant_a_v
        else:
            gain, dac, constant = params.gain_b, params.dac_weight_b, params.constant_b_v
        constant = 0.0 if first else constant
        residue = gain * (residue - dac * decision * params.vref_v / 2) + constant
        first = False
    twice_sum = sum(decision * 2 ** (8 - stage) for stage, decision in enumerate(decisions, start=1))
    return np.clip((twice_sum + 256) // 2, 0, 255)


def sine_lag_s(run, amplitude_v, cycles, points):
    """Delay (s) of the input samples behind the ideal sine, from a fitted phase."""
    angle = 2 * np.pi * cycles * np.arange(points) / points
    matrix = np.column_stack([np.sin(angle), np.cos(angle), np.ones(points)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(matrix, run.sampled_v, rcond=None)
    return np.arctan2(-quadrature, in_phase) / (2 * np.pi * cycles / points * 1e6)


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def test_ideal_model_gives_ideal_codes(tmp_path):
    result = convert_dc(ModelParams(), LEVELS, tmp_path)
    assert np.array_equal(result.sampled_v, LEVELS)
    assert np.array_equal(result.codes, ideal_code(LEVELS))
    assert result.codes.min() == 0 and result.codes.max() == 255


def test_planted_gain_in_each_bank(tmp_path):
    both = convert_dc(ModelParams(gain_a=2.02, gain_b=2.02), LEVELS, tmp_path, name="both").codes
    assert np.array_equal(both, convert(LEVELS, gain=2.02))

    bank_a = convert_dc(ModelParams(gain_a=2.02), LEVELS, tmp_path, name="bank_a").codes
    bank_b = convert_dc(ModelParams(gain_b=2.02), LEVELS, tmp_path, name="bank_b").codes
    expected_a = convert(LEVELS, gain=2.02, gain_b=2.0)
    expected_b = convert(LEVELS, gain=2.0, gain_b=2.02)
    assert np.any(expected_a != expected_b)
    assert np.array_equal(bank_a, expected_a)
    assert np.array_equal(bank_b, expected_b)


def test_every_term_of_the_residue(tmp_path):
    params = ModelParams(gain_a=2.013, gain_b=1.991, dac_weight_a=0.994, dac_weight_b=1.005, constant_a_v=0.011,
                         constant_b_v=-0.007, input_offset_v=0.0021, vref_v=0.503, th_hi_v=0.131, th_lo_v=-0.118)
    codes = convert_dc(params, LEVELS, tmp_path).codes
    assert np.array_equal(codes, reference_codes(params, LEVELS))

    # the first residue leaves out bank A's constant, and the banks keep their own
    assert np.any(reference_codes(params, LEVELS, first_constant=True) != codes)
    swapped = ModelParams(**{**params.__dict__, "constant_a_v": params.constant_b_v,
                             "constant_b_v": params.constant_a_v})
    assert np.any(reference_codes(swapped, LEVELS) != codes)
    swapped = ModelParams(**{**params.__dict__, "dac_weight_a": params.dac_weight_b,
                             "dac_weight_b": params.dac_weight_a})
    assert np.any(reference_codes(swapped, LEVELS) != codes)


def test_input_offset_sign(tmp_path):
    plus = convert_dc(ModelParams(input_offset_v=LSB), MIDDLE, tmp_path, name="plus").codes
    minus = convert_dc(ModelParams(input_offset_v=-LSB), MIDDLE, tmp_path, name="minus").codes
    assert np.all(plus - ideal_code(MIDDLE) == -1)
    assert np.all(minus - ideal_code(MIDDLE) == 1)


def test_thresholds_within_and_past_the_redundancy(tmp_path):
    # D8's threshold still moves the code edges by 0.15 LSB, so the levels sit at code centres.
    within = convert_dc(ModelParams(th_hi_v=0.2), CENTRES, tmp_path, name="within").codes
    past = convert_dc(ModelParams(th_hi_v=0.3), CENTRES, tmp_path, name="past").codes
    assert np.array_equal(within, np.arange(256))
    assert np.count_nonzero(past != np.arange(256)) > 10


# ------------------------------------------------------------------------------
# Tracking
# ------------------------------------------------------------------------------

CYCLES, POINTS, AMPLITUDE = 123, 256, 0.45          # 480.5 kHz


def test_constant_tau_delays_the_samples(tmp_path):
    lagging = ModelParams(tau_vin_v=(-1.0, 1.0), tau_s=(5e-9, 5e-9))
    result = convert_sine(lagging, AMPLITUDE, CYCLES, POINTS, tmp_path, name="lagging")
    assert sine_lag_s(result, AMPLITUDE, CYCLES, POINTS) == pytest.approx(5e-9, rel=0.05)

    ideal = convert_sine(ModelParams(), AMPLITUDE, CYCLES, POINTS, tmp_path, name="ideal")
    assert np.allclose(ideal.sampled_v, ideal_samples(AMPLITUDE, CYCLES, POINTS), rtol=0, atol=1e-9)
    assert abs(sine_lag_s(ideal, AMPLITUDE, CYCLES, POINTS)) < 0.01e-9


def test_tau_follows_the_table_on_a_ramp(tmp_path):
    # A slow ramp lags by slope x tau(v); beyond the table tau holds its end values.
    table = ModelParams(tau_vin_v=(-0.2, 0.0, 0.2), tau_s=(2e-9, 6e-9, 3e-9))
    count, start, stop = 41, -0.4, 0.4
    result = convert_ramp(table, start, stop, count, tmp_path)
    ideal = np.linspace(start, stop, count)
    slope = (stop - start) / ((count - 1) * 1e-6)
    tau = (ideal - result.sampled_v) / slope
    assert np.allclose(tau, np.interp(ideal, table.tau_vin_v, table.tau_s), rtol=0.01, atol=0)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISY = dict(comparator_noise_v=2 * LSB, sampled_noise_v=LSB, residue_noise_v=2 * LSB)
HELD = np.full(300, code_centre(100))


def test_seed_repeats_the_codes(tmp_path):
    first = convert_dc(ModelParams(**NOISY, seed=5), HELD, tmp_path, name="first").codes
    again = convert_dc(ModelParams(**NOISY, seed=5), HELD, tmp_path, name="again").codes
    other = convert_dc(ModelParams(**NOISY, seed=6), HELD, tmp_path, name="other").codes
    assert np.array_equal(first, again)
    assert np.any(first != other)

    quiet = convert_dc(ModelParams(residue_noise_v=0.0, seed=6), LEVELS, tmp_path, name="quiet").codes
    assert np.array_equal(quiet, convert_dc(ModelParams(), LEVELS, tmp_path, name="clean").codes)


def test_noise_scale(tmp_path):
    # Sampled noise reaches the code whole, each residue's at 1/2, 1/4, ...
    sampled = convert_dc(ModelParams(sampled_noise_v=2 * LSB), HELD, tmp_path, name="sampled").codes
    residue = convert_dc(ModelParams(residue_noise_v=4 * LSB), HELD, tmp_path, name="residue").codes
    assert np.std(sampled) == pytest.approx(np.sqrt(4 + 1 / 12), rel=0.2)
    assert np.std(residue) == pytest.approx(np.sqrt(16 / 3 + 1 / 12), rel=0.2)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fields", [
    dict(gain_a=2.6), dict(gain_b=1.4), dict(dac_weight_a=float("nan")), dict(dac_weight_b=1.3), dict(th_hi_v=float("inf")),
    dict(residue_noise_v=-1e-4), dict(th_hi_v=-0.2), dict(seed=1.5),
    dict(tau_vin_v=(0.0, 0.1), tau_s=(1e-9,)), dict(tau_vin_v=(0.1, 0.0), tau_s=(1e-9, 1e-9)),
    dict(tau_vin_v=(0.0, 0.1), tau_s=(1e-9, 0.0))])
def test_bad_parameters_fail(fields):
    with pytest.raises(ModelError):
        ModelParams(**fields)


@pytest.mark.parametrize("case, count", [("model_garbled.txt", 3), ("model_short.txt", 4),
                                         ("model_code_256.txt", 3), ("model_no_header.txt", 3),
                                         ("model_out_of_order.txt", 3), ("model_missing.txt", 3)])
def test_garbled_results_fail(case, count):
    with pytest.raises(ModelError):
        read_results(os.path.join(CASES, case), count)


def test_short_results_read_with_their_count():
    codes, sampled = read_results(os.path.join(CASES, "model_short.txt"), 3)
    assert list(codes) == [153, 179, 205] and np.allclose(sampled, [0.1, 0.2, 0.3])


def test_failed_runs_fail(tmp_path, monkeypatch):
    with pytest.raises(ModelError, match="no model build"):
        run(ModelParams(), ["+wave=dc"], 1, tmp_path, "missing", vvp=str(tmp_path / "missing.vvp"))
    with pytest.raises(ModelError, match="failed"):
        run(ModelParams(), ["+wave=square"], 1, tmp_path, "square")
    with pytest.raises(ModelError):
        convert_ramp(ModelParams(), -0.4, 0.4, 1, tmp_path)
    with pytest.raises(ModelError):
        convert_dc(ModelParams(), [0.1, float("nan")], tmp_path)
    monkeypatch.setattr(model, "TARGET", "no-such-target")
    with pytest.raises(ModelError, match="make no-such-target failed"):
        convert_dc(ModelParams(), [0.1], tmp_path)

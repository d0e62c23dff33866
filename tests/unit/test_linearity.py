# ------------------------------------------------------------------------------
# test_linearity.py    Code density DNL and coherent sine SNDR
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from cyclic_adc.linearity import LinearityError, ramp_histogram, sine_spectrum

BITS = 8
TOP = 2 ** BITS - 1
DENSITY = 64           # ramp samples an LSB


def ramp(widths=None, density=DENSITY):
    """Codes of a ramp over transitions whose inner code widths (LSB) are given by code."""
    width = np.ones(TOP + 1)
    for code, value in (widths or {}).items():
        width[code] = value
    transitions = np.cumsum(width[1:-1])                    # upper edges of codes 1 to 254
    transitions = np.concatenate([[0.0], transitions])       # lower edge of code 1 at 0
    step = 1 / density
    levels = np.arange(-3, transitions[-1] + 3, step) + step / 2
    return np.searchsorted(transitions, levels, side="right")


def sine(count=4096, cycles=229, amplitude=127.4, spurs=None, noise=0.0, quantise=True, seed=1):
    """Coherent sine in codes with harmonics given as {order: dBc}."""
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    wave = amplitude * np.sin(phase)
    for order, level_dbc in (spurs or {}).items():
        wave += amplitude * 10 ** (level_dbc / 20) * np.sin(order * phase + 1.1)
    if noise:
        wave += np.random.default_rng(seed).normal(0.0, noise, count)
    wave += 127.5
    return np.clip(np.floor(wave + 0.5), 0, TOP) if quantise else wave


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def test_ideal_ramp_is_flat():
    result = ramp_histogram(ramp())
    assert result.dnl.size == TOP - 1 and result.hits.size == TOP + 1
    assert result.mean_hits == DENSITY
    assert result.dnl_lsb == 0 and result.inl_lsb == 0 and result.missing_codes == 0


@pytest.mark.parametrize("code", [1, 100, 254])
def test_wide_code_gives_dnl_plus_one(code):
    result = ramp_histogram(ramp({code: 2.0}))
    others = np.delete(result.dnl, code - 1)
    assert result.dnl[code - 1] == pytest.approx(2 * 254 / 255 - 1, abs=1e-9)
    assert np.all(np.abs(others + 1 / 255) < 1e-9)
    assert result.dnl_code == code and result.dnl_lsb == pytest.approx(0.992, abs=0.001)
    assert result.inl[code - 1] == pytest.approx((254 - code) / 255, abs=1e-9)
    assert abs(result.inl[-1]) < 1e-9


def test_narrow_code_gives_negative_dnl():
    result = ramp_histogram(ramp({60: 0.25}))
    assert result.dnl[59] == pytest.approx(0.25 * 254 / 253.25 - 1, abs=1e-9)
    assert result.dnl[59] < -0.7 and result.dnl_code == 60
    assert result.inl[59] == pytest.approx(59 * (254 / 253.25 - 1) + result.dnl[59], abs=1e-9)
    assert result.inl_code == 60 and result.inl_lsb == pytest.approx(0.5745, abs=1e-4)
    assert result.missing_codes == 0


@pytest.mark.parametrize("first, second", [(2.0, 0.375), (0.375, 2.0), (0.125, 1.5), (1.5, 0.125)])
def test_worst_dnl_in_either_order(first, second):
    result = ramp_histogram(ramp({40: first, 180: second}))
    expected = max((40, first), (180, second), key=lambda item: abs(item[1] - 1))
    assert result.dnl_code == expected[0]
    assert result.dnl_lsb == pytest.approx(abs(result.dnl[expected[0] - 1]))
    assert result.dnl_lsb == pytest.approx(abs(expected[1] * 254 / (252 + first + second) - 1), abs=1e-9)


@pytest.mark.parametrize("first, second", [(2.0, 0.375), (0.375, 2.0), (0.125, 1.5), (1.5, 0.125)])
def test_worst_inl_in_either_order(first, second):
    widths = np.ones(TOP - 1)
    widths[[39, 179]] = first, second
    expected = np.cumsum(widths) / widths.mean() - np.arange(1, TOP)
    result = ramp_histogram(ramp({40: first, 180: second}))
    assert np.allclose(result.inl, expected, atol=1e-9)
    assert result.inl_code == np.argmax(np.abs(expected)) + 1
    assert result.inl_lsb == pytest.approx(np.abs(expected).max(), abs=1e-9)


def test_missing_code_counts_one():
    result = ramp_histogram(ramp({77: 0.0}))
    assert result.missing_codes == 1 and result.hits[77] == 0
    assert result.dnl[76] == -1 and result.dnl_code == 77


@pytest.mark.parametrize("codes", [None, [], np.array([]), ["a", "b"], [0.0, 2.5, 255.0], [0, np.nan, 255],
                                   [-1, 5, 255], [0, 5, 256], [True, False]])
def test_histogram_refuses_garbled_codes(codes):
    with pytest.raises(LinearityError):
        ramp_histogram(codes)


def test_histogram_refuses_short_ramps():
    codes = ramp()
    with pytest.raises(LinearityError, match="lowest"):
        ramp_histogram(codes[codes > 0])
    with pytest.raises(LinearityError, match="highest"):
        ramp_histogram(codes[codes < TOP])
    with pytest.raises(LinearityError, match="hits a code"):
        ramp_histogram(ramp(density=8))
    assert ramp_histogram(ramp(density=16)).mean_hits == 16


# ------------------------------------------------------------------------------
# Coherent sine
# ------------------------------------------------------------------------------

def test_quantised_sine_meets_ideal_sndr():
    amplitude = 127.4
    result = sine_spectrum(sine(amplitude=amplitude), 229)
    shortfall = 20 * np.log10(amplitude / 128)
    assert result.sndr_db == pytest.approx(6.02 * BITS + 1.76 + shortfall, abs=0.3)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02)
    assert result.signal_dbfs == pytest.approx(shortfall, abs=0.01)
    assert result.spectrum_dbfs.size == 4096 // 2 + 1
    assert result.spectrum_dbfs[229] == pytest.approx(shortfall, abs=0.01)


def test_half_scale_sine_reads_minus_six_dbfs():
    result = sine_spectrum(sine(amplitude=64.0, quantise=False), 229)
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.01)


def test_second_harmonic_sets_thd_and_sfdr():
    result = sine_spectrum(sine(count=8192, cycles=1021, spurs={2: -40}, noise=0.3, quantise=False), 1021)
    assert result.harmonic_bins[0] == 2042
    assert result.thd_db == pytest.approx(-40, abs=0.2)
    assert result.sfdr_db == pytest.approx(40, abs=0.3)
    assert result.sndr_db < 40


@pytest.mark.parametrize("second, third", [(-40, -46), (-46, -40)])
def test_sfdr_takes_the_larger_spur(second, third):
    result = sine_spectrum(sine(count=8192, cycles=1021, spurs={2: second, 3: third}, quantise=False), 1021)
    assert result.sfdr_db == pytest.approx(40, abs=0.01)
    expected = 10 * np.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert result.thd_db == pytest.approx(expected, abs=0.01)


def test_folded_harmonic_is_found():
    count, cycles = 4096, 1501
    result = sine_spectrum(sine(count=count, cycles=cycles, spurs={2: -50}, quantise=False), cycles)
    assert result.harmonic_bins[0] == count - 2 * cycles
    assert result.thd_db == pytest.approx(-50, abs=0.01)


@pytest.mark.parametrize("noise", [0.8, 3.0])
def test_known_noise_sets_sndr(noise):
    amplitude = 100.0
    result = sine_spectrum(sine(count=8192, cycles=1021, amplitude=amplitude, noise=noise), 1021)
    expected = 10 * np.log10(amplitude ** 2 / 2 / (noise ** 2 + 1 / 12))
    assert result.sndr_db == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("codes, cycles, message", [
    (sine(count=1000, cycles=101), 101, "at least 1024"),
    (sine(count=4096, cycles=230), 230, "not coherent"),
    (sine(count=4096, cycles=229), 2048, "Nyquist"),
    (sine(count=4096, cycles=229), 229.0, "integer"),
    (np.where(np.arange(4096) == 7, np.nan, sine()), 229, "not finite"),
    (np.array(["1"] * 4096), 229, "not numbers"),
    (np.full(4096, 128), 229, "constant"),
    (None, 229, "no codes"),
])
def test_spectrum_refuses_bad_records(codes, cycles, message):
    with pytest.raises(LinearityError, match=message):
        sine_spectrum(codes, cycles)

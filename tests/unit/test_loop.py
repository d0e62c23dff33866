# ------------------------------------------------------------------------------
# test_loop.py    Double injection and phase margin
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from cyclic_adc.loop import LoopError, double_injection, monotonic_worst, phase_margin

FREQ = np.logspace(3, 11, 801)


def two_pole(gain, pole1, pole2, freq=FREQ):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    f = np.logspace(3, 11, 2000001)
    loop = two_pole(gain, pole1, pole2, f)
    k = np.argmin(abs(abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k]))


@pytest.mark.parametrize("pole2", [30e6, 100e6, 300e6])
def test_two_pole_margin(pole2):
    margin, unity = phase_margin(FREQ, two_pole(1000, 1e5, pole2))
    assert abs(margin - exact_margin(1000, 1e5, pole2)) < 0.3
    assert 0.5 * 1e8 < unity < 1.1e8


def test_margin_sign_and_order():
    low, _ = phase_margin(FREQ, two_pole(1000, 1e5, 30e6))
    high, _ = phase_margin(FREQ, two_pole(1000, 1e5, 300e6))
    assert low < 60 < high
    assert abs(low - 180 + high) > 10          # not mirrored


def test_double_injection_recovers_loaded_loop():
    s = 2j * np.pi * FREQ
    forward = two_pole(1000, 1e5, 1e8)
    z_out = 5e3 / (1 + s * 5e3 * 1e-13)
    z_load = 1 / (s * 200e-15) + 2e3
    loop = forward * z_load / (z_load + z_out)

    # voltage injection: v_b = v_a + v_z, load current v_b / z_load
    v_b = 1 / (1 + forward + z_out / z_load)
    v_a = v_b - 1
    # current injection into the joined node
    v = 1 / ((1 + forward) / z_out + 1 / z_load)
    i_load = v / z_load
    i_driver = 1 - i_load
    assert np.allclose(double_injection(v_a, v_b, i_driver, i_load), loop, rtol=1e-6)
    assert not np.allclose(-v_a / v_b, loop, rtol=1e-2)


def test_no_crossing_and_garbage_fail():
    with pytest.raises(LoopError):
        phase_margin(FREQ, two_pole(1e9, 1e5, 1e12))
    with pytest.raises(LoopError):
        phase_margin(FREQ, two_pole(0.5, 1e5, 1e8))
    with pytest.raises(LoopError):
        phase_margin(FREQ, -two_pole(1000, 1e5, 1e8))
    bad = two_pole(1000, 1e5, 1e8)
    bad[5] = np.nan
    with pytest.raises(LoopError):
        phase_margin(FREQ, bad)
    with pytest.raises(LoopError):
        phase_margin(FREQ[::-1], two_pole(1000, 1e5, 1e8))


# ------------------------------------------------------------------------------
# Margins over the trim codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margins, worst", [([70.1, 69.0, 67.0], 67.0), ([67.0, 69.0, 70.1], 67.0),
                                            ([66.0, 66.1, 66.05], 66.0)])
def test_monotonic_margins_give_the_worst(margins, worst):
    assert monotonic_worst(margins) == worst


@pytest.mark.parametrize("margins", [[70.0, 66.0, 70.0], [66.0, 70.0, 66.0], [70.0, 69.0, 69.5]])
def test_margin_turning_back_fails(margins):
    with pytest.raises(LoopError, match="not monotonic"):
        monotonic_worst(margins)


@pytest.mark.parametrize("margins", [[70.0], [70.0, float("nan")], [[70.0, 69.0]]])
def test_garbled_margins_fail(margins):
    with pytest.raises(LoopError):
        monotonic_worst(margins)

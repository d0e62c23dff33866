# ------------------------------------------------------------------------------
# loop.py    Loop gain by double injection and its phase margin
# ------------------------------------------------------------------------------
"""Loop gain from Middlebrook's double injection and the phase margin read from it.

A loop is broken at one wire by a series voltage source (driver side a, load
side b, v_b - v_a = v_z) and a current source into b. With the voltage source
driven, Tv = -v_a / v_b; with the current source driven, Ti = i_d / i_l, the
injected current split into the driver (i_d) and the load (i_l). The loop gain
is T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for negative
feedback, and the phase margin is 180 degrees plus its phase where |T| = 1.
"""
import numpy as np


class LoopError(Exception):
    """A loop gain that gives no phase margin."""


def double_injection(voltage_a, voltage_b, current_driver, current_load):
    tv = -np.asarray(voltage_a) / np.asarray(voltage_b)
    ti = np.asarray(current_driver) / np.asarray(current_load)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """Phase margin (deg) and unity-gain frequency (Hz) of a loop gain sweep."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 3:
        raise LoopError("need matching frequency and loop gain vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise LoopError("loop gain holds values that are not numbers")
    if np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise LoopError(f"no loop gain at {freq[0]:.3g} Hz (|T| = {magnitude[0]:.3g})")
    if np.real(loop[0]) <= 0:
        raise LoopError("loop gain is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopError(f"|T| stays above 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    phase = np.unwrap(np.angle(loop[:k + 1]))
    # interpolate on log frequency and log magnitude
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1])))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + np.degrees(crossing), unity


def gain_at(freq, loop, at_hz):
    """|T| at one frequency (log interpolation)."""
    return float(np.exp(np.interp(np.log(at_hz), np.log(freq), np.log(np.abs(loop)))))


FLAT_DEG = 0.25                  # a change smaller than this over the codes counts as none


def monotonic_worst(margins, flat_deg=FLAT_DEG):
    """Least of the margins (deg) taken at rising trim codes, which must not turn
    back by more than flat_deg, so that every code between them lies within them."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 1 or margins.size < 2 or not np.all(np.isfinite(margins)):
        raise LoopError("need two or more finite margins in code order")
    steps = np.diff(margins)
    if np.any(steps > flat_deg) and np.any(steps < -flat_deg):
        raise LoopError("margins over the codes are not monotonic: "
                        + ", ".join(f"{value:.2f}" for value in margins) + " deg")
    return float(margins.min())

# ------------------------------------------------------------------------------
# linearity.py    Code density DNL and coherent sine SNDR
# ------------------------------------------------------------------------------
"""Static and dynamic linearity of a converter from its output codes.

The code density test takes a slow ramp that overdrives both ends of the range.
The sine test takes a coherent record, one sample a conversion, and reads the
spectrum without a window.
"""
import math
from dataclasses import dataclass

import numpy as np


class LinearityError(ValueError):
    """A record that cannot give a linearity figure."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _record(values, name):
    if values is None:
        raise LinearityError(f"no {name} given")
    try:
        record = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"{name} cannot be read as numbers: {error}") from None
    if record.size == 0:
        raise LinearityError(f"{name} are empty")
    if record.dtype == bool or not (np.issubdtype(record.dtype, np.integer)
                                    or np.issubdtype(record.dtype, np.floating)):
        raise LinearityError(f"{name} are not numbers (dtype {record.dtype})")
    return record.ravel()


def _codes(values, bits):
    record = _record(values, "codes")
    if np.issubdtype(record.dtype, np.floating):
        if not np.all(np.isfinite(record)) or np.any(record != np.round(record)):
            raise LinearityError("codes hold values that are not integers")
    top = 2 ** bits - 1
    if record.min() < 0 or record.max() > top:
        raise LinearityError(f"codes outside 0..{top}: {record.min():g} to {record.max():g}")
    return record.astype(np.int64)


# ------------------------------------------------------------------------------
# Code density of a ramp
# ------------------------------------------------------------------------------

@dataclass
class RampHistogram:
    dnl: np.ndarray              # LSB, codes 1 to 2^bits - 2
    inl: np.ndarray              # LSB, upper transition of the same codes
    dnl_lsb: float               # worst absolute DNL
    dnl_code: int
    inl_lsb: float               # worst absolute INL
    inl_code: int
    missing_codes: int
    mean_hits: float
    hits: np.ndarray             # every code, ends included


def ramp_histogram(codes, bits=8, min_hits=16):
    """DNL and INL from the code density of a ramp that overdrives both ends.

    The two end codes are dropped, and the ideal hits a code are the mean over
    the inner codes 1 to 2^bits - 2, so dnl[i] belongs to code i + 1. The INL
    of a code is the end-point error of its upper transition, the running sum
    of the DNL, and it returns to zero at the last inner code because the ideal
    width is the mean of the inner codes.
    """
    if bits < 2:
        raise LinearityError(f"{bits} bits leave no inner code")
    record = _codes(codes, bits)
    hits = np.bincount(record, minlength=2 ** bits)
    ends = [name for name, count in (("lowest", hits[0]), ("highest", hits[-1])) if count == 0]
    if ends:
        raise LinearityError(f"the ramp does not reach the {' or the '.join(ends)} code")

    inner = hits[1:-1]
    mean_hits = float(inner.mean())
    if mean_hits < min_hits:
        raise LinearityError(f"{mean_hits:.2f} hits a code, at least {min_hits} needed")

    dnl = inner / mean_hits - 1
    inl = np.cumsum(dnl)
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return RampHistogram(dnl, inl, float(abs(dnl[worst_dnl])), worst_dnl + 1, float(abs(inl[worst_inl])),
                         worst_inl + 1, int(np.count_nonzero(inner == 0)), mean_hits, hits)


# ------------------------------------------------------------------------------
# Spectrum of a coherent sine
# ------------------------------------------------------------------------------

MIN_SAMPLES = 1024
FLOOR_DBFS = -200.0


@dataclass
class SineSpectrum:
    sndr_db: float
    thd_db: float                # harmonics 2 to n against the signal
    sfdr_db: float               # signal over the largest other bin
    enob: float
    signal_dbfs: float
    harmonic_bins: list
    spectrum_dbfs: np.ndarray    # bins 0 to N/2, bin k at k/N of the conversion rate


def _db(ratio):
    return float(10 * np.log10(ratio))


def sine_spectrum(codes, cycles, harmonics=5, bits=8):
    """SNDR, THD, SFDR and ENOB of a coherent sine record, one sample a conversion.

    The record holds exactly `cycles` input periods in len(codes) samples, the
    two coprime, so every component falls on one bin and no window is applied.
    The mean is removed first, so the DC bin sits at the plot floor. Harmonics
    fold into the first Nyquist zone, and one that lands on DC or the signal bin
    is left out of the THD.
    """
    record = _record(codes, "codes").astype(float)
    count = record.size
    if count < MIN_SAMPLES:
        raise LinearityError(f"{count} samples, at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(record)):
        raise LinearityError("codes hold values that are not finite numbers")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise LinearityError(f"cycles must be an integer, not {cycles!r}")
    if not 1 <= cycles < count / 2:
        raise LinearityError(f"{cycles} cycles in {count} samples lie outside the first Nyquist zone")
    if math.gcd(int(cycles), count) != 1:
        raise LinearityError(f"{cycles} cycles in {count} samples are not coherent (common factor "
                             f"{math.gcd(int(cycles), count)})")
    if harmonics < 2:
        raise LinearityError(f"harmonics must reach 2 at least, not {harmonics}")
    if np.ptp(record) == 0:
        raise LinearityError("the record holds a constant")

    # one-sided power a bin, a sine of amplitude A gives A^2 / 2
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2 / count ** 2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    spectrum[0] = 0.0
    signal = spectrum[cycles]
    others = spectrum.copy()
    others[[0, cycles]] = 0.0
    if signal <= 0 or others.sum() <= 0:
        raise LinearityError("the record has no signal or no noise to compare it with")

    bins = []
    for order in range(2, harmonics + 1):
        folded = order * cycles % count
        folded = min(folded, count - folded)
        if folded not in (0, cycles) and folded not in bins:
            bins.append(folded)
    distortion = spectrum[bins].sum() if bins else 0.0

    sndr = _db(signal / others.sum())
    full_scale = 2.0 ** (2 * (bits - 1)) / 2
    with np.errstate(divide="ignore"):
        thd = _db(distortion / signal)
    return SineSpectrum(sndr_db=sndr, thd_db=thd, sfdr_db=_db(signal / others.max()), enob=(sndr - 1.76) / 6.02,
                        signal_dbfs=_db(signal / full_scale), harmonic_bins=bins,
                        spectrum_dbfs=np.maximum(10 * np.log10(np.maximum(spectrum, 1e-300) / full_scale),
                                                 FLOOR_DBFS))

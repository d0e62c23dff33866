# ------------------------------------------------------------------------------
# tester.py    Model tester from the fixture runs' residue gains
# ------------------------------------------------------------------------------
"""A tester for the trim made of the converter's transfer, with the residue
gains and offsets that the fixture runs measured at a few trim codes."""
import json

import numpy as np

from adc_trim import RESET_CODE, TRIM_CODES, VREF
from adc_trim.transfer import convert
from adc_trim.trim import Tester, TrimError

GAIN_RANGE = (1.8, 2.2)
OFFSET_RANGE_V = (-VREF / 4, VREF / 4)


def _number_list(data, key, count=None):
    if key not in data:
        raise TrimError(f"tester data has no '{key}'")
    values = data[key]
    if not isinstance(values, list) or not values:
        raise TrimError(f"'{key}' must be a non-empty list")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise TrimError(f"'{key}' holds a value that is not a finite number: {value!r}")
    if count is not None and len(values) != count:
        raise TrimError(f"'{key}' has {len(values)} values for {count} codes")
    return np.asarray(values, dtype=float)


class ModelTester(Tester):
    """The converter's transfer with per-code residue gains from MDAC runs.

    Gains and offsets are given at a few codes (0, 8 and 15 at least) and
    interpolated linearly in between, as the tail share steps linearly with
    the code.
    """

    def __init__(self, codes, gain_a, gain_b=None, offset_v=None):
        codes = np.asarray(codes, dtype=float)
        if np.any(codes != np.round(codes)) or codes.min() < min(TRIM_CODES) or codes.max() > max(TRIM_CODES):
            raise TrimError(f"trim codes must be whole numbers in 0..15, got {codes.tolist()}")
        if len(set(codes.tolist())) != len(codes) or len(codes) < 2:
            raise TrimError("tester data needs at least two distinct codes")
        if codes.min() != min(TRIM_CODES) or codes.max() != max(TRIM_CODES):
            raise TrimError("tester data must include both end codes 0 and 15")
        gain_b = gain_a if gain_b is None else gain_b
        offset_v = np.zeros(len(codes)) if offset_v is None else offset_v
        for name, values, (low, high) in (("gain_a", gain_a, GAIN_RANGE), ("gain_b", gain_b, GAIN_RANGE),
                                          ("offset_v", offset_v, OFFSET_RANGE_V)):
            values = np.asarray(values, dtype=float)
            if values.shape != codes.shape:
                raise TrimError(f"'{name}' has {values.size} values for {codes.size} codes")
            if np.any(values < low) or np.any(values > high):
                raise TrimError(f"'{name}' out of range [{low}, {high}]: {values.tolist()}")
        order = np.argsort(codes)
        self.codes = codes[order]
        self.gain_a = np.asarray(gain_a, dtype=float)[order]
        self.gain_b = np.asarray(gain_b, dtype=float)[order]
        self.offset_v = np.asarray(offset_v, dtype=float)[order]
        self.code = RESET_CODE

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise TrimError("tester data must be a JSON object")
        codes = _number_list(data, "codes")
        gain_a = _number_list(data, "gain_a", len(codes))
        gain_b = _number_list(data, "gain_b", len(codes)) if "gain_b" in data else None
        offset_v = _number_list(data, "offset_v", len(codes)) if "offset_v" in data else None
        return cls(codes, gain_a, gain_b, offset_v)

    @classmethod
    def from_file(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise TrimError(f"cannot read tester data: {error}") from error
        except json.JSONDecodeError as error:
            raise TrimError(f"tester data is not JSON: {error}") from error
        return cls.from_dict(data)

    def set_trim(self, code):
        if code not in TRIM_CODES:
            raise TrimError(f"trim code {code} outside 0..15")
        self.code = code

    def gains(self, code):
        return (float(np.interp(code, self.codes, self.gain_a)),
                float(np.interp(code, self.codes, self.gain_b)),
                float(np.interp(code, self.codes, self.offset_v)))

    def convert(self, vin):
        gain_a, gain_b, offset = self.gains(self.code)
        return convert(vin, gain=gain_a, gain_b=gain_b, offset=offset)

# ------------------------------------------------------------------------------
# test_tester.py    Model tester from the fixture runs' residue gains
# ------------------------------------------------------------------------------
import json
import os
from types import SimpleNamespace

import numpy as np
import pytest
from conftest import CASES

import adc_trim
import cyclic_adc
from adc_trim.transfer import convert
from adc_trim.trim import TrimError, trim_levels
from cyclic_adc import residue
from cyclic_adc.tester import ModelTester

PLANTED = os.path.join(CASES, "tester_planted_plus.json")


def test_constants_come_from_the_trim_package():
    for name in ("VREF", "FULL_SCALE", "LSB", "TRIM_CODES", "RESET_CODE"):
        assert getattr(cyclic_adc, name) is getattr(adc_trim, name)


def test_gains_interpolate_between_codes():
    tester = ModelTester.from_file(PLANTED)
    assert tester.code == 8
    assert tester.gains(8) == pytest.approx((2.0060, 2.0060, 0.001), abs=1e-12)
    assert tester.gains(4) == pytest.approx((2.0108, 2.0108, 0.001), abs=1e-12)
    assert tester.gains(12) == pytest.approx((2.0012, 2.0012, 0.001), abs=1e-12)


def test_banks_and_offset_reach_the_transfer():
    tester = ModelTester([0, 15], [2.01, 1.99], gain_b=[1.99, 2.01], offset_v=[0.002, -0.002])
    tester.set_trim(15)
    levels = trim_levels(step_lsb=1)
    assert np.array_equal(tester.convert(levels), convert(levels, gain=1.99, gain_b=2.01, offset=-0.002))
    with pytest.raises(TrimError):
        tester.set_trim(16)


def test_trim_from_fixture_gains(tmp_path):
    data = json.loads(open(PLANTED).read())
    gains = {code: residue.ResidueGain(gain_a, gain_b, 0.0, 0.0, offset, 0.0, 2)
             for code, gain_a, gain_b, offset in zip(data["codes"], data["gain_a"], data["gain_b"], data["offset_v"])}
    assert residue.tester_data(gains) == data
    result = residue.trim_from(SimpleNamespace(gains=gains), str(tmp_path))
    assert result.code == 13
    assert abs(result.gain - 2.0) < 1e-4
    assert json.loads((tmp_path / "tester.json").read_text()) == data


@pytest.mark.parametrize("case", ["tester_garbled.json", "tester_out_of_range.json", "tester_no_end_code.json",
                                  "tester_truncated.json", "tester_missing.json"])
def test_refuses_bad_tester_data(case):
    with pytest.raises(TrimError):
        ModelTester.from_file(os.path.join(CASES, case))


@pytest.mark.parametrize("data", [[0, 8, 15], {"codes": [0, 15]}, {"codes": [0, 15], "gain_a": [2.0]},
                                  {"codes": [0, 0, 15], "gain_a": [2.0, 2.0, 2.0]},
                                  {"codes": [0, 15.5], "gain_a": [2.0, 2.0]},
                                  {"codes": [0, 15], "gain_a": [2.0, 2.0], "offset_v": [0.0, 0.2]},
                                  {"codes": [0, 15], "gain_a": [2.0, True]}])
def test_refuses_bad_dict(data):
    with pytest.raises(TrimError):
        ModelTester.from_dict(data)

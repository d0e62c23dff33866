# ------------------------------------------------------------------------------
# test_trim.py    Gain trim from tester captures of DOUT
# ------------------------------------------------------------------------------
import json
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import CASES, ROOT

from adc_trim import LSB, TRIM_CODES
from adc_trim.transfer import convert
from adc_trim.trim import (Capture, Tester, TrimError, capture, fit_gain_offset, read_captures, trim,
                           trim_captures, trim_levels, write_captures)

STEP = 0.0006          # residue gain per code, relative
PYTHON = os.path.join(ROOT, "python")


class PlantedTester(Tester):
    """The transfer with a residue gain that steps linearly with the code."""

    def __init__(self, error, slope=-STEP, offset_v=0.0):
        self.error, self.slope, self.offset_v = error, slope, offset_v
        self.code = 8

    def gain(self, code):
        return 2 * (1 + self.error + self.slope * (code - 8))

    def set_trim(self, code):
        self.code = code

    def convert(self, vin):
        return convert(vin, gain=self.gain(self.code), offset=self.offset_v)


def run_command(*args):
    env = dict(os.environ, PYTHONPATH=PYTHON)
    return subprocess.run([sys.executable, "-m", "adc_trim", *args], capture_output=True, text=True, env=env,
                          cwd=ROOT, timeout=300)


# ------------------------------------------------------------------------------
# Fit and code choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error, code", [(+0.003, 13), (-0.003, 3), (0.0, 8)])
def test_planted_gain_error_picks_code(error, code):
    tester = PlantedTester(error)
    assert trim(tester).code == code
    assert tester.code == code


def test_rising_slope_picks_mirror_code():
    assert trim(PlantedTester(+0.003, slope=+STEP)).code == 3
    assert trim(PlantedTester(-0.003, slope=+STEP)).code == 13


@pytest.mark.parametrize("gain, offset_v", [(2.004, 0.0), (1.996, 0.0), (2.0, 2 * LSB), (2.0, -1.5 * LSB)])
def test_fit_recovers_gain_and_offset(gain, offset_v):
    levels = trim_levels()
    fitted_gain, fitted_offset, _ = fit_gain_offset(levels, convert(levels, gain=gain, offset=offset_v))
    # A gain error of 1e-4 moves a code edge by at most about 6 uV, which a
    # staircase of 1/64 LSB (61 uV) reads only on average over the edges.
    assert abs(fitted_gain - gain) < 1e-4
    assert abs(fitted_offset - offset_v) < 0.1 * LSB


def test_fit_rejects_garbled_codes():
    levels = trim_levels()
    codes = convert(levels).astype(float)
    codes[10] = np.nan
    with pytest.raises(TrimError):
        fit_gain_offset(levels, codes)
    with pytest.raises(TrimError):
        fit_gain_offset(levels[:10], codes[:10])
    with pytest.raises(TrimError):
        fit_gain_offset(levels, convert(levels, gain=2.2))


def test_fit_needs_a_uniform_staircase_over_the_range():
    levels = trim_levels(step_lsb=1 / 8)
    codes = convert(levels)
    with pytest.raises(TrimError, match="uniform staircase"):
        fit_gain_offset(np.delete(levels, 500), np.delete(codes, 500))
    with pytest.raises(TrimError, match="same number of times"):
        fit_gain_offset(np.append(levels, levels[7]), np.append(codes, codes[7]))
    with pytest.raises(TrimError, match="not an integer"):
        fit_gain_offset(levels, codes + 0.5)
    narrow = trim_levels(step_lsb=1 / 8, span_v=0.05)
    with pytest.raises(TrimError, match="inner code edges"):
        fit_gain_offset(narrow, convert(narrow))
    # every level converted twice reads as once
    twice = fit_gain_offset(np.repeat(levels, 2), np.repeat(convert(levels, gain=2.004), 2))
    once = fit_gain_offset(levels, convert(levels, gain=2.004))
    assert twice == pytest.approx(once, abs=1e-12)


@pytest.mark.parametrize("scale", [1.002, 0.998])
def test_fit_reads_the_input_scale(scale):
    levels = trim_levels()
    gain, _, found = fit_gain_offset(levels, convert(scale * levels, gain=1.997))
    assert found == pytest.approx(scale, abs=5e-5)
    assert gain == pytest.approx(1.997, abs=1.5e-4)


@pytest.mark.parametrize("order", [(5, 9), (9, 5)])
def test_tie_keeps_lower_code(order):
    levels = trim_levels(step_lsb=1)
    dout = convert(levels, gain=2.002)
    rows = [Capture(code, level, word) for code in order for level, word in zip(levels, dout)]
    assert trim_captures(rows).code == 5


def test_captures_need_two_codes_and_enough_levels():
    levels = trim_levels(step_lsb=1)
    rows = capture(PlantedTester(0.0), (8,), levels)
    with pytest.raises(TrimError, match="at least two"):
        trim_captures(rows)
    with pytest.raises(TrimError, match="trim code 9 has 63 distinct levels"):
        trim_captures(rows + capture(PlantedTester(0.0), (9,), levels[:63]))


class GarbledTester(PlantedTester):
    def __init__(self, word, count=None):
        super().__init__(0.0)
        self.word, self.count = word, count

    def convert(self, vin):
        dout = super().convert(vin).astype(float)
        dout[3] = self.word
        return dout[:self.count]


@pytest.mark.parametrize("word, count", [(np.nan, None), (256, None), (12.5, None), (12, 10)])
def test_capture_refuses_garbled_tester(word, count):
    with pytest.raises(TrimError):
        capture(GarbledTester(word, count), (8, 9), trim_levels(step_lsb=1))


# ------------------------------------------------------------------------------
# Capture files
# ------------------------------------------------------------------------------

def test_captures_round_trip(tmp_path):
    rows = capture(PlantedTester(+0.003, offset_v=LSB / 3), (2, 11), trim_levels(step_lsb=1 / 3))
    path = tmp_path / "captures.csv"
    write_captures(path, rows)
    assert path.read_text().splitlines()[0] == "trim_code,vin_v,dout"
    assert read_captures(path) == rows
    assert {row.code for row in rows} == {2, 11} and len(rows) == 2 * trim_levels(step_lsb=1 / 3).size


@pytest.mark.parametrize("error", [+0.003, -0.003])
def test_command_trims_planted_capture(error, tmp_path):
    tester = PlantedTester(error)
    planted = min(TRIM_CODES, key=lambda code: abs(tester.gain(code) - 2))
    assert planted == (13 if error > 0 else 3)
    path, out = tmp_path / "captures.csv", tmp_path / "result.json"
    write_captures(path, capture(tester))

    done = run_command(str(path), "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert f"trim_code = {planted}" in done.stdout
    result = json.loads(out.read_text())
    assert result["trim_code"] == planted != 8
    assert abs(result["gain"] - tester.gain(planted)) < 1e-4
    assert abs(result["gains"]["8"] - tester.gain(8)) < 1e-4


@pytest.mark.parametrize("case, message", [
    ("captures_missing.csv", "cannot read captures"),
    ("captures_no_header.csv", "line 1: header"),
    ("captures_wrong_header.csv", "line 1: header"),
    ("captures_short_row.csv", "line 3: 2 fields"),
    ("captures_long_row.csv", "line 3: 4 fields"),
    ("captures_text.csv", "line 4: vin_v '-0.47V' is not a number"),
    ("captures_code_16.csv", "line 3: trim_code 16 outside 0..15"),
    ("captures_code_fraction.csv", "line 3: trim_code '8.5' is not an integer"),
    ("captures_dout_256.csv", "line 3: dout 256 outside 0..255"),
    ("captures_underscore.csv", "line 3: dout '1_0' is not a number"),
    ("captures_level_0p7.csv", "line 3: vin_v 0.7 V outside"),
    ("captures_level_nan.csv", "line 3: vin_v 'nan' is not a number"),
    ("captures_ten_levels.csv", "line 72: trim code 1 has 10 distinct levels"),
    ("captures_one_code.csv", "1 trim code(s), at least two"),
])
def test_command_refuses_bad_captures(case, message):
    done = run_command(os.path.join(CASES, case))
    assert done.returncode == 2
    assert done.stderr.startswith("trim: error:") and message in done.stderr
    assert "trim_code" not in done.stdout


def test_command_refuses_fit_at_span_edge(tmp_path):
    levels = trim_levels(step_lsb=1)
    rows = [Capture(code, level, word) for code, gain in ((0, 2.05), (1, 2.0))
            for level, word in zip(levels, convert(levels, gain=gain))]
    path = tmp_path / "captures.csv"
    write_captures(path, rows)
    done = run_command(str(path))
    assert done.returncode == 2
    assert "trim code 0" in done.stderr and "edge of the search span" in done.stderr
    assert "trim_code" not in done.stdout


# ------------------------------------------------------------------------------
# Package apart from the bench harness
# ------------------------------------------------------------------------------

def test_package_stands_alone(tmp_path):
    os.symlink(os.path.join(PYTHON, "adc_trim"), tmp_path / "adc_trim")
    script = ("import sys, runpy\n"
              "import adc_trim, adc_trim.transfer, adc_trim.trim\n"
              "sys.argv = ['adc_trim', '--help']\n"
              "try:\n"
              "    runpy.run_module('adc_trim', run_name='__main__')\n"
              "except SystemExit:\n"
              "    pass\n"
              "harness = sorted(name for name in sys.modules if name.split('.')[0] == 'cyclic_adc')\n"
              "print('harness', harness)\n")
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=env, cwd=tmp_path,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    assert "usage: adc_trim" in done.stdout and "harness []" in done.stdout

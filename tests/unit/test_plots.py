# ------------------------------------------------------------------------------
# test_plots.py    Datasheet curves on synthetic run folders
# ------------------------------------------------------------------------------
import os
import shutil
import struct
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))

from adc_trim.transfer import convert                                      # noqa: E402
from plots import (PlotError, dnl_plot, loop_plot, main, residue_plot, spectrum_plot,  # noqa: E402
                   sweep_plot, trim_plot)

LOOP = os.path.join(CASES, "plots_loop")
PAIRS = os.path.join(CASES, "plots_residue_pairs.txt")
TRIM = os.path.join(CASES, "plots_trim.json")
NAMES = ("loop_gain_tt.png", "vo_vx_tt.png", "residue_tt.png", "dnl_inl.png", "spectrum.png", "trim_tt.png")


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def record(path, vin, codes):
    with open(path, "w") as handle:
        handle.writelines(f"{v:.7f} {c}\n" for v, c in zip(vin, codes))
    return str(path)


def ramp(path, gain=2.0):
    vin = np.linspace(-0.51, 0.51, 8500)
    return record(path, vin, convert(vin, gain=gain))


def sine(path, gain=2.0, points=1024):
    vin = 0.47 * np.sin(2 * np.pi * 491 * np.arange(points) / 1024)
    return record(path, vin, convert(vin, gain=gain))


# ------------------------------------------------------------------------------
# Each curve
# ------------------------------------------------------------------------------

def test_mdac_curves(tmp_path):
    loop_plot(LOOP, tmp_path / "loop.png")
    sweep_plot([os.path.join(LOOP, "sweep_low.txt"), os.path.join(LOOP, "sweep_high.txt")], tmp_path / "sweep.png")
    residue_plot(PAIRS, tmp_path / "residue.png")
    trim_plot(TRIM, tmp_path / "trim.png")
    for name in ("loop", "sweep", "residue", "trim"):
        assert png_size(tmp_path / f"{name}.png") == (540, 315)


def test_model_curves_take_the_worst_corner(tmp_path):
    ramps = {"tt": ramp(tmp_path / "ramp_tt.txt"), "ss_cold": ramp(tmp_path / "ramp_ss.txt", gain=2.02)}
    sines = {"tt": sine(tmp_path / "sine_tt.txt"), "ff_hot": sine(tmp_path / "sine_ff.txt", gain=2.03)}
    corner, dnl = dnl_plot(ramps, tmp_path / "dnl.png")
    assert corner == "ss_cold" and dnl > 0.3
    corner, sndr = spectrum_plot(sines, tmp_path / "spectrum.png")
    assert corner == "ff_hot" and sndr < 49
    assert png_size(tmp_path / "dnl.png") == png_size(tmp_path / "spectrum.png") == (540, 315)


# ------------------------------------------------------------------------------
# Files that cannot give a curve
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("draw, message", [
    (lambda out: residue_plot(os.path.join(CASES, "plots_residue_pairs_garbled.txt"), out), "line 10"),
    (lambda out: residue_plot(os.path.join(CASES, "plots_residue_pairs_one_bank.txt"), out), "bank b"),
    (lambda out: trim_plot(os.path.join(CASES, "plots_trim_code_missing.json"), out), "every code"),
    (lambda out: trim_plot(PAIRS, out), "not JSON"),
    (lambda out: dnl_plot({"tt": os.path.join(CASES, "plots_codes_garbled.txt")}, out), "line 7"),
    (lambda out: dnl_plot({"tt": os.path.join(CASES, "no_such_file.txt")}, out), "cannot read"),
    (lambda out: spectrum_plot({"tt": PAIRS}, out), "line 1"),
    (lambda out: loop_plot(CASES, out), "cannot read"),
    (lambda out: sweep_plot([os.path.join(LOOP, "main_v.txt")], out), "no column vo"),
])
def test_bad_files_fail(tmp_path, draw, message):
    with pytest.raises(PlotError, match=message):
        draw(str(tmp_path / "curve.png"))
    assert not os.path.exists(tmp_path / "curve.png")


def test_short_sine_fails(tmp_path):
    with pytest.raises(PlotError, match="1000 conversions"):
        spectrum_plot({"tt": sine(tmp_path / "sine.txt", points=1000)}, str(tmp_path / "spectrum.png"))


# ------------------------------------------------------------------------------
# Command on a run folder
# ------------------------------------------------------------------------------

def spec_folder(top):
    shutil.copytree(LOOP, top / "loop" / "tt")
    (top / "residue" / "tt").mkdir(parents=True)
    shutil.copy(TRIM, top / "residue" / "tt" / "trim.json")
    for corner, gain in (("tt", 2.0), ("ss_cold", 2.004), ("ff_hot", 1.998)):
        folder = top / "model" / corner
        folder.mkdir(parents=True)
        ramp(folder / "ramp_codes.txt", gain)
        sine(folder / "sine_codes.txt", gain)
    shutil.copy(PAIRS, top / "model" / "tt" / "residue_pairs.txt")
    return str(top)


def test_command_writes_every_curve(tmp_path, capsys):
    spec, out = spec_folder(tmp_path / "spec"), tmp_path / "img"
    assert main([spec, str(out)]) == 0
    assert sorted(os.listdir(out)) == sorted(NAMES)
    assert "dnl_inl.png from ss_cold" in capsys.readouterr().out


def test_command_fails_and_writes_nothing(tmp_path, capsys):
    spec, out = spec_folder(tmp_path / "spec"), tmp_path / "img"
    os.remove(os.path.join(spec, "model", "ff_hot", "sine_codes.txt"))
    assert main([spec, str(out)]) == 1
    assert "spectrum.png: cannot read" in capsys.readouterr().err
    assert os.listdir(out) == []
    assert main([spec, str(out), "--corners", "tt,ss_cold"]) == 0
    assert len(os.listdir(out)) == len(NAMES)

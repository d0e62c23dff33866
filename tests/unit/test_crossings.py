# ------------------------------------------------------------------------------
# test_crossings.py    Scratch configurations of the corner crossings
# ------------------------------------------------------------------------------
import os
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings  # noqa: E402

LIMITS = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
CONFIG = 'include = "signoff/adc.limits.toml"\n\n[spice]\noptions = "reltol=1e-4"\n'


def project(tmp_path, limits=LIMITS, config=CONFIG):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "adc.limits.toml").write_text(limits)
    (tmp_path / "signoff" / "adc.toml").write_text(config)
    return tmp_path


def test_corners_are_the_six_crossings():
    corners = tomllib.loads(crossings.corner_text())["corner"]
    found = {corner["name"]: corner for corner in corners}
    assert len(corners) == len(found) == 6
    assert (found["ss_hv_cold"]["process"], found["ss_hv_cold"]["vdd"], found["ss_hv_cold"]["temp"]) == ("ss", 1.32, -40)
    assert (found["ff_lv_hot"]["process"], found["ff_lv_hot"]["vdd"], found["ff_lv_hot"]["temp"]) == ("ff", 1.08, 125)
    # passives against the transistors
    assert found["ss_bcs"]["res"] == found["ss_bcs"]["cap"] == "bcs"
    assert found["ff_wcs"]["res"] == found["ff_wcs"]["cap"] == "wcs"


def test_scratch_config_adds_the_crossings(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", str(project(tmp_path)))
    path = crossings.scratch_config("adc")
    config = (tmp_path / path).read_text()
    assert config.startswith(f'include = "{crossings.OUT}/adc.limits.toml"')
    limits = tomllib.loads((tmp_path / crossings.OUT / "adc.limits.toml").read_text())
    assert [corner["name"] for corner in limits["corner"]][:2] == ["tt", "ss_hv_cold"]
    assert len(limits["corner"]) == 7
    # the committed files stay as they were
    assert (tmp_path / "signoff" / "adc.toml").read_text() == CONFIG


def test_scratch_config_refuses_what_it_cannot_place(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", str(project(tmp_path, limits="kind = 'models'\n")))
    with pytest.raises(SystemExit, match="no \\[\\[corner\\]\\]"):
        crossings.scratch_config("adc")
    other = tmp_path / "other"
    other.mkdir()
    monkeypatch.setattr(crossings, "ROOT", str(project(other, config="[spice]\n")))
    with pytest.raises(SystemExit, match="does not include"):
        crossings.scratch_config("adc")


def test_unknown_bench_fails():
    with pytest.raises(SystemExit, match="no bench no_such_bench"):
        crossings.main(["no_such_bench"], 1)

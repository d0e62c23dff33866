# ------------------------------------------------------------------------------
# test_merge_fingers.py    Gate fingers of the extracted core as one device
# ------------------------------------------------------------------------------
import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))

from merge_fingers import MergeError, main, merge, number, read_mos  # noqa: E402

FOLDER = os.path.join(CASES, "merge_fingers")


def case(name):
    with open(os.path.join(FOLDER, name)) as handle:
        return handle.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        device = read_mos(line)
        if device:
            name, d, g, s, b, model, params = device
            found[name] = (d, g, s, b, model, {k: number(v) if k != "pre_layout" else v
                                               for k, v in params.items()})
    return found


def test_numbers():
    assert number("1.33p") == pytest.approx(1.33e-12)
    assert number("7.38u") == pytest.approx(7.38e-6)
    assert number("2e-05") == pytest.approx(2e-5)
    assert number("1meg") == pytest.approx(1e6)
    with pytest.raises(MergeError):
        number("1.2x")


def test_fingers_become_one_device_with_their_sums():
    text, fingers, count = merge(case("fingers.spice"))
    assert (fingers, count) == (7, 3)
    found = devices(text)
    assert set(found) == {"X0", "X4", "X6"}
    d, g, s, b, model, params = found["X0"]
    assert (d, g, s, b, model) == ("d", "g", "s", "vss", "sg13_lv_nmos")
    assert params["w"] == pytest.approx(8e-6) and params["ng"] == 4 and params["l"] == pytest.approx(0.5e-6)
    # areas on net d: drains of X0 and X3, sources of the swapped X1 and X2
    assert params["ad"] == pytest.approx(30e-12) and params["pd"] == pytest.approx(60e-6)
    assert params["as"] == pytest.approx(29e-12) and params["ps"] == pytest.approx(58e-6)
    assert params["pre_layout"] == "0"
    assert found["X4"][5]["w"] == pytest.approx(6e-6) and found["X4"][5]["ng"] == 2
    # another length on the same nets is another transistor
    assert found["X6"][5]["ng"] == 1 and found["X6"][5]["l"] == pytest.approx(1e-6)


def test_other_lines_pass_unchanged():
    text, _, _ = merge(case("fingers.spice"))
    assert "X7 d s cap_cmim l=7.05u w=7.05u" in text.splitlines()
    assert "C8 d s 1.5f" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


def test_garbled_and_incomplete_lines_fail():
    with pytest.raises(MergeError):
        merge(case("garbled.spice"))
    with pytest.raises(MergeError):
        merge(case("no_width.spice"))


def test_command(tmp_path):
    out = tmp_path / "merged.spice"
    assert main([os.path.join(FOLDER, "fingers.spice"), str(out)]) == 0
    assert len(devices(out.read_text())) == 3
    assert main([os.path.join(FOLDER, "no_mos.spice"), str(tmp_path / "none.spice")]) == 2
    assert main([os.path.join(FOLDER, "garbled.spice"), str(tmp_path / "bad.spice")]) == 2
    assert main([os.path.join(FOLDER, "missing.spice"), str(tmp_path / "missing_out.spice")]) == 2
    assert not (tmp_path / "none.spice").exists()

# ------------------------------------------------------------------------------
# test_spice.py    Side-by-side ngspice runs
# ------------------------------------------------------------------------------
import os
import stat

import pytest

from cyclic_adc import spice

# Stands in for ngspice: run "second" writes far more than a pipe holds and
# then leaves a marker, and run "first" waits for that marker before it ends.
# If the second run's output were held in a pipe until the first is read, the
# two would wait on each other until the time-out.
FAKE = """#!/usr/bin/env python3
import os, sys, time
deck = sys.argv[-1]
folder = os.path.dirname(deck)
name = os.path.basename(deck)[:-3]
if name == "second":
    sys.stdout.write(("Reference value :  1.0e-09\\r" * 40) * 400)
    sys.stdout.flush()
    open(os.path.join(folder, "second.done"), "w").close()
    print("figure = 2")
elif name == "first":
    for _ in range(200):
        if os.path.exists(os.path.join(folder, "second.done")):
            print("figure = 1")
            sys.exit(0)
        time.sleep(0.05)
    sys.exit(3)
elif name.startswith("serial"):
    with open(os.path.join(folder, "serial.txt"), "a") as handle:
        handle.write(f"{name} start {time.time()}\\n")
    time.sleep(0.5)
    with open(os.path.join(folder, "serial.txt"), "a") as handle:
        handle.write(f"{name} end {time.time()}\\n")
    print("figure = 4")
elif name == "stuck":
    time.sleep(30)
elif name.startswith("flaky"):
    if ".option tight" in open(deck).read():
        print("figure = 5")
    else:
        print("doAnalyses: TRAN:  Timestep too small; time = 1e-07")
        sys.exit(1)
else:
    print("Error: no such deck")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(spice, "SLOTS", str(tmp_path / "slots"))
    folder = tmp_path / "runs"
    folder.mkdir()
    return str(folder)


def job(name, folder, expect=("figure",), tighter=()):
    return dict(name=name, deck_text="* deck\n.control\n.endc\n.end\n", folder=folder, header="", netlist="cells.spice",
                expect=expect, tighter=tighter)


def test_runs_side_by_side_do_not_stall(fake_ngspice):
    results = spice.run_all([job("first", fake_ngspice), job("second", fake_ngspice)], timeout_s=20)
    assert [result["figure"] for result in results] == [1, 2]
    assert os.path.getsize(os.path.join(fake_ngspice, "second.log")) > 400_000


def test_time_out_and_failure_are_errors(fake_ngspice):
    with pytest.raises(spice.BenchError, match="out of time"):
        spice.run_all([job("stuck", fake_ngspice)], timeout_s=1)
    with pytest.raises(spice.BenchError, match="failed"):
        spice.run_all([job("other", fake_ngspice)], timeout_s=5)


def test_timestep_stop_is_repeated_once_with_the_tighter_lines(fake_ngspice):
    results = spice.run_all([job("flaky", fake_ngspice, tighter=[".option tight"]), job("second", fake_ngspice)],
                            timeout_s=20)
    assert [result["figure"] for result in results] == [5, 2]
    assert [result["runs_repeated"] for result in results] == [1, 0]
    assert os.path.exists(os.path.join(fake_ngspice, "flaky_tight.log"))
    assert ".option tight" not in open(os.path.join(fake_ngspice, "flaky.sp")).read()


def test_timestep_stop_without_or_after_a_repeat_fails(fake_ngspice):
    with pytest.raises(spice.TimestepError):
        spice.run_all([job("flaky", fake_ngspice)], timeout_s=20)
    with pytest.raises(spice.TimestepError):
        spice.run_all([job("flaky_again", fake_ngspice, tighter=[".option loose"])], timeout_s=20)
    kept = spice.run_all([job("flaky_kept", fake_ngspice)], timeout_s=20, keep=(spice.TimestepError,))
    assert isinstance(kept[0], spice.TimestepError)


def test_one_slot_runs_one_at_a_time(fake_ngspice, monkeypatch):
    monkeypatch.setattr(spice, "slot_count", lambda: 1)
    results = spice.run_all([job("serial_a", fake_ngspice), job("serial_b", fake_ngspice)], timeout_s=20)
    assert [result["figure"] for result in results] == [4, 4]
    with open(os.path.join(fake_ngspice, "serial.txt")) as handle:
        events = [line.split() for line in handle]
    assert [(name, what) for name, what, _ in events] == [("serial_a", "start"), ("serial_a", "end"),
                                                         ("serial_b", "start"), ("serial_b", "end")]


def test_two_slots_run_side_by_side(fake_ngspice, monkeypatch):
    monkeypatch.setattr(spice, "slot_count", lambda: 2)
    spice.run_all([job("serial_a", fake_ngspice), job("serial_b", fake_ngspice)], timeout_s=20)
    with open(os.path.join(fake_ngspice, "serial.txt")) as handle:
        events = [line.split() for line in handle]
    assert [what for _, what, _ in events[:2]] == ["start", "start"]

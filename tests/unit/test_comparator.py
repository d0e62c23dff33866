# ------------------------------------------------------------------------------
# test_comparator.py    Comparator thresholds, kick and decision time
# ------------------------------------------------------------------------------
import os

import numpy as np
import pytest
from conftest import CASES

from cyclic_adc.comparator import (COLUMNS, ComparatorError, Cycle, Threshold, average, crossings, cycles,
                                   decision_ns, interleave, read_waves, split, staircase, stimulus, threshold,
                                   worst_error)

VDD = 1.2


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def test_threshold_near_ideal():
    inputs = np.arange(100.0, 151.0, 5.0)
    found = threshold(inputs, (inputs > 127).astype(int), 125.0)
    assert found.mv == pytest.approx(127.5)
    assert (found.low_mv, found.high_mv) == (125.0, 130.0)
    assert found.error_mv == pytest.approx(5.0)


def test_threshold_far_out_is_not_halved():
    # a trip point near 228 mV, as the converter once saw, must read about 103 mV of error
    inputs = np.arange(200.0, 260.0, 2.0)
    found = threshold(inputs, (inputs > 227).astype(int), 125.0)
    assert found.mv == pytest.approx(227.0)
    assert found.error_mv == pytest.approx(103.0)


def test_low_threshold_keeps_its_sign():
    inputs = -np.arange(100.0, 151.0, 5.0)
    found = threshold(inputs, (inputs > -118).astype(int), -125.0)
    assert found.mv == pytest.approx(-117.5)
    assert found.error_mv == pytest.approx(10.0)
    inside = threshold(inputs, (inputs > -133).astype(int), -125.0)
    assert inside.mv == pytest.approx(-132.5)
    assert inside.error_mv == pytest.approx(10.0)


def test_threshold_does_not_depend_on_order():
    inputs = np.arange(100.0, 151.0, 5.0)
    decisions = (inputs > 131).astype(int)
    forward = threshold(inputs, decisions, 125.0)
    backward = threshold(inputs[::-1], decisions[::-1], 125.0)
    assert forward == backward


def test_overlapping_decisions_take_the_band():
    found = threshold([120.0, 122.0, 124.0, 126.0], [0, 1, 0, 1], 125.0)
    assert (found.low_mv, found.high_mv) == (122.0, 124.0)
    assert found.mv == pytest.approx(123.0)
    assert found.error_mv == pytest.approx(3.0)


@pytest.mark.parametrize("inputs, decisions", [
    ([], []),
    ([120.0, 130.0], [0]),
    ([120.0, float("nan")], [0, 1]),
    ([120.0, 130.0], [0, 2]),
    ([120.0, 130.0], [1, 1]),
    ([120.0, 130.0], [0, 0]),
])
def test_threshold_without_a_bracket_fails(inputs, decisions):
    with pytest.raises(ComparatorError):
        threshold(inputs, decisions, 125.0)


def test_worst_error_in_both_orders():
    small = Threshold(126.0, 125.0, 127.0, 2.0)
    large = Threshold(-140.0, -141.0, -139.0, 16.0)
    assert worst_error({"hi": small, "lo": large}) == (16.0, "lo")
    assert worst_error({"hi": large, "lo": small}) == (16.0, "hi")
    with pytest.raises(ComparatorError):
        worst_error({})


def test_staircase():
    assert staircase(35.0, 215.0, 7) == pytest.approx([35, 65, 95, 125, 155, 185, 215])
    assert staircase(125.0, 155.0, 9, ends=False) == pytest.approx(np.arange(128.0, 153.0, 3.0))
    with pytest.raises(ComparatorError):
        staircase(155.0, 125.0, 9)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert crossings(time, values, 0.25) == pytest.approx([0.25, 2.5])
    assert crossings(time, values, 0.25, rising=False) == pytest.approx([1.75])


def test_average_is_weighted_by_time():
    time = np.array([0.0, 1.0, 1.001, 10.0])
    values = np.array([100.0, 100.0, 0.0, 0.0])
    # dense samples at an edge must not count more than their time
    assert average(time, values, 0.0) == pytest.approx(10.0, rel=1e-3)
    with pytest.raises(ComparatorError):
        average(time, values, 20.0)


def synthetic(inputs, decide_hi, decide_lo, delay_ns=(0.9, 0.7), kick_mv=4.0):
    """Fixture waveforms with edges at 50 ns + k 100 ns, clkc 0.4 ns and the mux
    opening 1 ns after each edge, the decisions after the given delays."""
    step = 0.05e-9
    time = np.arange(0.0, 50e-9 + (len(inputs) - 1) * 100e-9 + 45e-9, step)
    waves = {name: np.zeros_like(time) for name in COLUMNS}
    waves["time"] = time
    phase = (time - 50e-9) % 100e-9
    started = time >= 50e-9
    waves["v(clk)"] = np.where(started & (phase < 50e-9), VDD, 0.0)
    waves["v(clkc)"] = np.where(started & (phase >= 0.4e-9) & (phase < 50e-9), VDD, 0.0)
    waves["v(mux_vin)"] = np.where(started & (phase >= 1e-9) & (phase < 4e-9), 0.0, VDD)
    waves["cmpcm_mv"] = 600.0 + np.where(started & (phase >= 0.5e-9) & (phase < 0.8e-9), -10.0, 0.0)
    hi = np.zeros_like(time)
    lo = np.zeros_like(time)
    for index, value in enumerate(inputs):
        edge = 50e-9 + index * 100e-9
        cycle = (time >= edge - 80e-9) & (time < edge + 20e-9)
        waves["vin_mv"][cycle] = value
        waves["cmp_mv"][cycle] = value
        bump = (time >= edge + 0.5e-9) & (time < edge + 0.7e-9)
        waves["cmp_mv"][bump] += kick_mv if value > 0 else -kick_mv
        hi[time >= edge + delay_ns[0] * 1e-9] = VDD if decide_hi[index] else 0.0
        lo[time >= edge + delay_ns[1] * 1e-9] = VDD if decide_lo[index] else 0.0
    waves["v(dec_hi)"] = hi
    waves["v(dec_lo)"] = lo
    return waves


def test_cycles_read_inputs_decisions_and_delays():
    inputs = [0.0, 130.0, -130.0, 120.0]
    waves = synthetic(inputs, [0, 1, 0, 0], [1, 1, 0, 1], kick_mv=4.0)
    found = cycles(waves, VDD)
    assert [cycle.vin_mv for cycle in found] == pytest.approx(inputs[1:])
    assert [cycle.hi for cycle in found] == [1, 0, 0]
    assert [cycle.lo for cycle in found] == [1, 0, 1]
    assert found[0].hi_ns == pytest.approx(0.9, abs=0.06)
    assert np.isnan(found[0].lo_ns)
    assert found[1].lo_ns == pytest.approx(0.7, abs=0.06)
    assert np.isnan(found[2].hi_ns)
    assert all(cycle.kick_mv == pytest.approx(4.0) for cycle in found)
    assert all(cycle.kick_cm_mv == pytest.approx(10.0) for cycle in found)


def test_decision_time_picks_the_slowest_with_overdrive():
    inputs = [0.0, 130.0, -130.0, 126.0, -130.0]
    waves = synthetic(inputs, [0, 1, 0, 1, 0], [1, 1, 0, 1, 0], delay_ns=(0.9, 0.7))
    found = cycles(waves, VDD)
    near = {"hi": Threshold(125.0, 124.0, 126.0, 1.0), "lo": Threshold(-125.0, -126.0, -124.0, 1.0)}
    # the 126 mV edge lies within the least overdrive and is not timed
    assert decision_ns(found, near) == pytest.approx(0.9, abs=0.06)
    slow_lo = synthetic(inputs, [0, 1, 0, 1, 0], [1, 1, 0, 1, 0], delay_ns=(0.7, 1.3))
    assert decision_ns(cycles(slow_lo, VDD), near) == pytest.approx(1.3, abs=0.06)
    # only the 126 mV edge changes a decision here
    held = synthetic(inputs[:4], [0, 0, 0, 1], [1, 1, 1, 1])
    with pytest.raises(ComparatorError):
        decision_ns(cycles(held, VDD), near)


def test_undecided_output_fails():
    waves = synthetic([0.0, 130.0], [0, 1], [1, 1])
    waves["v(dec_hi)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(ComparatorError):
        cycles(waves, VDD)


def test_missing_clkc_fails():
    waves = synthetic([0.0, 130.0], [0, 1], [1, 1])
    waves["v(clkc)"] = np.zeros_like(waves["time"])
    with pytest.raises(ComparatorError):
        cycles(waves, VDD)


@pytest.mark.parametrize("name", ["comparator_waves_garbled.txt", "comparator_waves_no_mux.txt",
                                  "comparator_waves_absent.txt"])
def test_bad_wave_files_fail(name):
    with pytest.raises(ComparatorError):
        read_waves(os.path.join(CASES, name))


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_stimulus_steps_after_each_edge():
    lines, stop = stimulus([130.0, -130.0], first_edge_ns=50.0, ramp_ns=20.0)
    assert stop == pytest.approx(50.0 + 2 * 100.0 + 45.0)
    assert lines[0].startswith("vinp_src vinp_s 0 pwl(0 0 20.000n {vcm} ")
    assert "70.000n {vcm+0.0000000} 71.000n {vcm+0.0650000}" in lines[0]
    assert "170.000n {vcm+0.0650000} 171.000n {vcm+-0.0650000}" in lines[0]
    assert "70.000n {vcm-0.0000000} 71.000n {vcm-0.0650000}" in lines[1]
    with pytest.raises(ComparatorError):
        stimulus([float("nan")])
    with pytest.raises(ComparatorError):
        stimulus([130.0], first_edge_ns=50.0, ramp_ns=100.0)


def test_alternate_edges_belong_to_their_comparator():
    assert interleave([130.0, 131.0], [-130.0, -131.0]) == [130.0, -130.0, 131.0, -131.0]
    found = [Cycle(0.0, 130.0, 1, 1, 0.9, 0.9, 0.0, 0.0), Cycle(100.0, -130.0, 0, 0, 0.9, 0.9, 0.0, 0.0),
             Cycle(200.0, 120.0, 0, 1, 0.9, 0.9, 0.0, 0.0), Cycle(300.0, -120.0, 0, 1, 0.9, 0.9, 0.0, 0.0)]
    parts = split(found)
    assert parts["hi"] == ([130.0, 120.0], [1, 0])
    assert parts["lo"] == ([-130.0, -120.0], [0, 1])


def test_first_edge_may_leave_the_mux_closed():
    waves = synthetic([0.0, 130.0, -130.0], [0, 1, 0], [1, 1, 0])
    first = waves["time"] < 100e-9
    waves["v(mux_vin)"][first] = VDD
    waves["v(dec_hi)"][first] = VDD / 2
    found = cycles(waves, VDD)
    assert [cycle.vin_mv for cycle in found] == pytest.approx([130.0, -130.0])
    assert np.isnan(found[0].hi_ns)

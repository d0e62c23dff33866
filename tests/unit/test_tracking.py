# ------------------------------------------------------------------------------
# test_tracking.py    Input tracking time constant fit
# ------------------------------------------------------------------------------
import os

import numpy as np
import pytest
from conftest import CASES

from cyclic_adc.tracking import (COLUMNS, EDGE_NS, PERIOD_NS, WINDOW_NS, TrackingError, extremes, fit_tau, plan,
                                 read_steps, read_waves, step_times_ns, stimulus)

VDD = 1.2
EDGE = EDGE_NS * 1e-9


def settling(time, start, tau, before=-470.0, after=-500.0):
    """First-order response to a step with a linear edge from start to start + EDGE."""
    since = np.clip(time - start, 0.0, None)
    ramp = (np.minimum(since, EDGE) - tau * (1 - np.exp(-np.minimum(since, EDGE) / tau))) / EDGE
    late = since > EDGE
    ramp[late] = 1 - tau / EDGE * (np.exp(EDGE / tau) - 1) * np.exp(-since[late] / tau)
    return before + (after - before) * ramp


def record(tau, spacing=0.05e-9, length=WINDOW_NS * 1e-9, **levels):
    start = 20e-9
    time = np.arange(0.0, start + length + 2e-9, spacing)
    return time, settling(time, start, tau, **levels), start, start + length


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_known_tau_is_found():
    time, values, start, stop = record(3e-9)
    found = fit_tau(time, values, start, stop, expected=-30.0)
    assert found.tau_s == pytest.approx(3e-9, rel=0.02)
    assert found.step == pytest.approx(-30.0, rel=1e-3)
    assert found.residual < 0.01


def test_twice_the_tau_reads_twice():
    short = fit_tau(*record(3e-9)).tau_s
    long = fit_tau(*record(6e-9)).tau_s
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_rising_step_reads_the_same():
    falling = fit_tau(*record(3e-9)).tau_s
    rising = fit_tau(*record(3e-9, before=-500.0, after=-470.0)).tau_s
    assert rising == pytest.approx(falling, rel=1e-3)


def test_unsettled_step_fails():
    with pytest.raises(TrackingError, match="settled"):
        fit_tau(*record(30e-9))


def test_flat_record_fails():
    time, _, start, stop = record(3e-9)
    with pytest.raises(TrackingError):
        fit_tau(time, np.full_like(time, -470.0), start, stop)
    wobble = -470.0 + 1e-3 * np.sin(time / 7e-9)
    with pytest.raises(TrackingError, match="expected"):
        fit_tau(time, wobble, start, stop, expected=-30.0)


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(TrackingError, match="expected"):
        fit_tau(*record(3e-9), expected=30.0)


def test_too_few_points_fail():
    with pytest.raises(TrackingError, match="samples"):
        fit_tau(*record(3e-9, spacing=2e-9))


def test_window_outside_the_record_fails():
    time, values, start, stop = record(3e-9)
    with pytest.raises(TrackingError):
        fit_tau(time, values, start, stop + 10e-9)


def test_two_time_constants_fail():
    time, values, start, stop = record(1e-9)
    slow = settling(time, start, 8e-9)
    with pytest.raises(TrackingError, match="exponential"):
        fit_tau(time, 0.8 * values + 0.2 * slow, start, stop)


def test_overshoot_fails():
    time, values, start, stop = record(1e-9)
    ring = 3.0 * np.exp(-(time - start) / 3e-9) * np.sin(2 * np.pi * (time - start) / 8e-9) * (time > start)
    with pytest.raises(TrackingError, match="overshoot"):
        fit_tau(time, values + ring, start, stop, quiet=start + 29e-9)


def test_kick_after_the_quiet_span_is_not_overshoot():
    time, values, start, stop = record(1e-9)
    kicked = values - 0.3 * ((time > start + 31e-9) & (time < start + 32e-9))
    assert fit_tau(time, kicked, start, stop, quiet=start + 29e-9).tau_s == pytest.approx(1e-9, rel=0.02)
    with pytest.raises(TrackingError, match="overshoot"):
        fit_tau(time, kicked, start, stop)


# ------------------------------------------------------------------------------
# Levels and extremes
# ------------------------------------------------------------------------------

def test_extremes_in_both_orders():
    levels = [-0.485, 0.0, 0.485]
    forward = extremes(levels, [2e-9, 5e-9, 3e-9])
    assert (forward["tau_max_s"], forward["vin_max_v"]) == (5e-9, 0.0)
    assert (forward["tau_min_s"], forward["vin_min_v"]) == (2e-9, -0.485)
    assert forward["tau_spread_s"] == pytest.approx(3e-9)
    backward = extremes(levels[::-1], [3e-9, 5e-9, 2e-9])
    assert (backward["tau_max_s"], backward["tau_min_s"]) == (5e-9, 2e-9)
    assert backward["vin_min_v"] == -0.485
    for taus in ([], [1e-9, float("nan"), 2e-9], [1e-9, -2e-9, 3e-9]):
        with pytest.raises(TrackingError):
            extremes(levels[:len(taus)], taus)


def fixture_waves(steps, taus):
    """Fixture waveforms with each step settling at its own tau."""
    times = step_times_ns(len(steps)) * 1e-9
    time = np.arange(times[0] - 30e-9, times[-1] + WINDOW_NS * 1e-9 + 2e-9, 0.05e-9)
    vin = np.full_like(time, steps[0].start_mv)
    cap = np.full_like(time, steps[0].start_mv)
    for index, (step, start, tau) in enumerate(zip(steps, times, taus)):
        here = time >= start - (PERIOD_NS - WINDOW_NS) * 1e-9 + EDGE
        vin[here] = np.where(time[here] < start + EDGE, step.start_mv, step.end_mv)
        cap[here] = settling(time[here], start, tau, step.start_mv, step.end_mv)
    waves = {name: np.zeros_like(time) for name in COLUMNS}
    waves.update(time=time, vin_mv=vin, cap_mv=cap, top_a=np.full_like(time, VDD), bvin_a=np.full_like(time, VDD))
    return waves, times


def test_fixture_steps_give_levels_and_taus():
    steps = plan()
    taus = np.linspace(1e-9, 4e-9, len(steps))
    waves, times = fixture_waves(steps, taus)
    levels, found = read_steps(waves, steps, times, VDD)
    assert levels * 1e3 == pytest.approx([step.level_mv for step in steps])
    assert found == pytest.approx(taus, rel=0.02)
    assert (levels[0], levels[-1]) == pytest.approx((-0.485, 0.485))


def test_open_switch_fails():
    steps = plan()[:2]
    waves, times = fixture_waves(steps, [2e-9, 2e-9])
    waves["bvin_a"][waves["time"] > times[1] + 10e-9] = 0.0
    with pytest.raises(TrackingError, match="bvin_a"):
        read_steps(waves, steps, times, VDD)


def test_capacitors_that_miss_the_step_fail():
    steps = plan()[:2]
    waves, times = fixture_waves(steps, [2e-9, 2e-9])
    waves["cap_mv"] = np.full_like(waves["time"], steps[0].start_mv)
    with pytest.raises(TrackingError):
        read_steps(waves, steps, times, VDD)


# ------------------------------------------------------------------------------
# Stimulus and files
# ------------------------------------------------------------------------------

def test_plan_reaches_full_scale():
    steps = plan()
    assert len(steps) == 9
    assert (steps[0].start_mv, steps[0].end_mv) == pytest.approx((-500.0, -470.0))
    assert (steps[-1].start_mv, steps[-1].end_mv) == pytest.approx((470.0, 500.0))
    assert all(step.end_mv - step.start_mv == pytest.approx(30.0) for step in steps)
    assert [step.level_mv for step in steps] == pytest.approx(np.linspace(-485.0, 485.0, 9))
    with pytest.raises(TrackingError):
        plan(levels=1)


def test_stimulus_times_increase_and_sides_mirror():
    lines, stop = stimulus(plan())
    assert stop == pytest.approx(step_times_ns(9)[-1] + WINDOW_NS + 1.0)
    sides = {}
    for line in lines:
        if not line.startswith("+"):
            key = line.split()[0]
            sides[key] = []
        sides[key] += line.lstrip("+").replace("pwl(", " ").replace(")", " ").split()
    positive = sides["vinp_src"][3:]
    negative = sides["vinn_src"][3:]
    times = [float(token.rstrip("n")) for token in positive[0::2]]
    assert np.all(np.diff(times) > 0)
    assert positive[0::2] == negative[0::2]
    assert (positive[3], negative[3]) == ("{vcm-0.2500000}", "{vcm+0.2500000}")
    assert (positive[-1], negative[-1]) == ("{vcm+0.2500000}", "{vcm-0.2500000}")


@pytest.mark.parametrize("name", ["tracking_waves_garbled.txt", "tracking_waves_one_row.txt",
                                  "tracking_waves_no_sides.txt", "tracking_waves_absent.txt"])
def test_bad_wave_files_fail(name):
    with pytest.raises(TrackingError):
        read_waves(os.path.join(CASES, name))

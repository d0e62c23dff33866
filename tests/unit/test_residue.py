# ------------------------------------------------------------------------------
# test_residue.py    Residue gain, thresholds and reset timing from waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from cyclic_adc.residue import (INPUTS, Conversion, ResidueError, bank_pairs, check_coverage,
                                conversions_from_figures, decision_of, draw_spread, fit_slope, printed_count,
                                memory_terms, read_conversions, reset_lead, residue_gain, sample, thresholds,
                                worse_memory)

VREF = 0.5


def convert(vin, gain_a=2.0, gain_b=2.0, constant_a=0.0, constant_b=0.0, high=0.125, low=-0.125, dac_a=1.0,
            dac_b=1.0):
    """Residues and decisions of one conversion of a linear MDAC whose DAC step,
    w G VREF / 2, follows the gain G (w = dac_a, dac_b)."""
    residues, decisions = [vin], []
    for k in range(8):
        value = residues[-1]
        level = 1 if value > high else (-1 if value < low else 0)
        decisions.append(level)
        if k < 7:
            gain, constant, dac = (gain_a, constant_a, dac_a) if k % 2 == 0 else (gain_b, constant_b, dac_b)
            residues.append(gain * (value - dac * level * VREF / 2) + constant)
    return Conversion(np.array(residues), np.array(decisions), np.full(8, VREF))


def remembering(vin, gain=2.0, memory_a=0.0, memory_b=0.0):
    """One conversion in which each residue keeps a part of the residue before the last."""
    residues, decisions = [vin], []
    for k in range(8):
        value = residues[-1]
        level = 1 if value > 0.125 else (-1 if value < -0.125 else 0)
        decisions.append(level)
        if k < 7:
            memory = (memory_a if k % 2 == 0 else memory_b) if k >= 1 else 0.0
            older = residues[k - 1] if k >= 1 else 0.0
            residues.append(gain * (value - level * VREF / 2) + memory * older)
    return Conversion(np.array(residues), np.array(decisions), np.full(8, VREF))


def run(inputs=INPUTS, **kwargs):
    return [convert(vin, **kwargs) for vin in inputs]


# ------------------------------------------------------------------------------
# Gain fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_a, gain_b", [(2.004, 1.996), (1.99, 2.01), (2.0, 2.0)])
def test_known_gains_of_both_banks(gain_a, gain_b):
    found = residue_gain(run(gain_a=gain_a, gain_b=gain_b, constant_a=1e-3, constant_b=-2e-3))
    assert found.gain_a == pytest.approx(gain_a, abs=1e-9)
    assert found.gain_b == pytest.approx(gain_b, abs=1e-9)
    assert found.offset_a_v == pytest.approx(-1e-3 / gain_a, abs=1e-9)
    assert found.offset_b_v == pytest.approx(2e-3 / gain_b, abs=1e-9)
    assert found.residual_v < 1e-9


@pytest.mark.parametrize("dac_a, dac_b", [(0.997, 1.002), (1.002, 0.997)])
def test_dac_weight_of_each_bank(dac_a, dac_b):
    found = residue_gain(run(gain_a=2.004, gain_b=1.996, dac_a=dac_a, dac_b=dac_b))
    assert found.gain_a == pytest.approx(2.004, abs=1e-9)
    assert found.gain_b == pytest.approx(1.996, abs=1e-9)
    assert found.dac_a == pytest.approx(dac_a, abs=1e-9)
    assert found.dac_b == pytest.approx(dac_b, abs=1e-9)


def test_step_held_at_vref_still_gives_the_slope():
    # a DAC step held at VREF is a weight of 2 / G
    found = residue_gain(run(gain_a=2.008, gain_b=1.992, dac_a=2 / 2.008, dac_b=2 / 1.992))
    assert found.error_a_pct() == pytest.approx(0.4, abs=1e-6)
    assert found.error_b_pct() == pytest.approx(-0.4, abs=1e-6)


def test_first_residue_gives_input_offset():
    found = residue_gain(run(gain_a=2.002, constant_a=-1e-3))
    assert found.offset_v == pytest.approx(0.5e-3, rel=1e-3)


def test_worse_bank_and_sign_in_both_orders():
    found = residue_gain(run(gain_a=2.002, gain_b=1.994))
    assert found.error_pct() == pytest.approx(-0.3, abs=1e-6)
    found = residue_gain(run(gain_a=1.994, gain_b=2.002))
    assert found.error_pct() == pytest.approx(-0.3, abs=1e-6)
    found = residue_gain(run(gain_a=2.008, gain_b=1.998))
    assert found.error_pct() == pytest.approx(+0.4, abs=1e-6)


@pytest.mark.parametrize("memory_a, memory_b", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_memory_term_of_each_bank(memory_a, memory_b):
    conversions = [remembering(vin, memory_a=memory_a, memory_b=memory_b) for vin in (-0.475, 0.475, 0.21, -0.33)]
    terms = memory_terms(conversions)
    assert terms["a"] == pytest.approx(memory_a, abs=1e-9)
    assert terms["b"] == pytest.approx(memory_b, abs=1e-9)
    assert worse_memory(terms) == pytest.approx(2e-3, abs=1e-9)


def test_memory_term_absent_and_garbled():
    terms = memory_terms(run())
    assert max(abs(value) for value in terms.values()) < 1e-9
    with pytest.raises(ResidueError):
        memory_terms([])
    garbled = run()
    garbled[0].residues[3] = np.nan
    with pytest.raises(ResidueError):
        memory_terms(garbled)
    with pytest.raises(ResidueError):
        memory_terms(run(inputs=(0.3,)))


def test_banks_take_alternate_cycles():
    conversions = run(gain_a=2.01, gain_b=1.99)
    x_a, y_a, decided_a, step_a = bank_pairs(conversions, "a")
    x_b, _, _, _ = bank_pairs(conversions, "b")
    assert np.allclose(x_a, [conversions[0].residues[k] for k in (2, 4, 6)] +
                       [conversions[1].residues[k] for k in (2, 4, 6)])
    assert np.allclose(x_b, [conversions[0].residues[k] for k in (1, 3, 5)] +
                       [conversions[1].residues[k] for k in (1, 3, 5)])
    assert np.allclose(y_a, [conversions[0].residues[k] for k in (3, 5, 7)] +
                       [conversions[1].residues[k] for k in (3, 5, 7)])
    assert np.array_equal(step_a, decided_a * VREF)


def test_decisions_the_comparators_made_are_used():
    # thresholds 20 mV off nominal move decisions but not the fitted gains
    found = residue_gain(run(gain_a=2.003, gain_b=1.997, high=0.145, low=-0.105))
    assert found.gain_a == pytest.approx(2.003, abs=1e-9)
    assert found.gain_b == pytest.approx(1.997, abs=1e-9)


def test_coverage_of_range_and_thresholds():
    with pytest.raises(ResidueError):
        residue_gain(run(inputs=(0.05, 0.06)))
    x, _, decided, _ = bank_pairs(run(), "a")
    check_coverage(x, decided)
    with pytest.raises(ResidueError):
        check_coverage(x[x > -0.3], decided[x > -0.3])
    check_coverage(x[decided != 0], decided[decided != 0])
    with pytest.raises(ResidueError):
        check_coverage(x[decided != 1], decided[decided != 1])
    with pytest.raises(ResidueError):
        check_coverage(x[decided != -1], decided[decided != -1])


def test_garbled_or_missing_residues_fail():
    conversions = run()
    conversions[1].residues[3] = np.nan
    with pytest.raises(ResidueError):
        residue_gain(conversions)
    with pytest.raises(ResidueError):
        residue_gain([])
    with pytest.raises(ResidueError):
        fit_slope([0.1, 0.2, 0.3], [0.2, 0.4, 0.6], [0, 0, 0.5])
    with pytest.raises(ResidueError):
        fit_slope([0.1, 0.11, 0.12, 0.13], [0.2, 0.22, 0.24, 0.26], [0, 0, 0, 0.5])
    with pytest.raises(ResidueError, match="too few distinct"):
        fit_slope([-0.4, -0.2, 0.2, 0.4], [-0.3, -0.4, 0.4, 0.3], [0, 0, 0, 0])


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_sample_and_bounds():
    time = np.array([0.0, 1.0, 2.0])
    assert sample(time, [0.0, 2.0, 6.0], [0.5, 1.5]) == pytest.approx([1.0, 4.0])
    with pytest.raises(ResidueError):
        sample(time, [0.0, 2.0, 6.0], [2.5])
    with pytest.raises(ResidueError):
        sample(time, [0.0, np.nan, 6.0], [0.5])
    with pytest.raises(ResidueError):
        sample(time, [0.0, 2.0], [0.5])


def test_decision_levels():
    assert list(decision_of([1.2, 0.0, 0.0, 1.2], [1.2, 1.2, 0.0, 0.0], 1.2)) == [1, 0, -1, 1]


def staircase(values, start, step, edges):
    """Piecewise-constant waveform holding values[i] from start + i step, with edges of the given width."""
    time, wave = [0.0], [values[0]]
    for index, value in enumerate(values):
        at = start + index * step
        time += [at, at + edges]
        wave += [wave[-1], value]
    time.append(start + len(values) * step)
    wave.append(values[-1])
    return np.array(time), np.array(wave)


def test_read_conversions_from_waveforms():
    conversion = convert(0.3, gain_a=2.01, gain_b=1.99)
    tsamp0 = 1.0e-6
    # residue k is held through cycle k+1, up to the edge that samples it
    vo_time, vo = staircase(list(conversion.residues[1:]) + [0.0], tsamp0 + 5e-9, 100e-9, 1e-9)
    vo = np.interp(np.linspace(0, 2e-6, 200001), vo_time, vo)
    time = np.linspace(0, 2e-6, 200001)
    # decisions appear 2 ns after each edge
    hi_time, hi = staircase([1.2 * (level == 1) for level in conversion.decisions] + [0.0], tsamp0 + 2e-9, 100e-9,
                            0.1e-9)
    lo_time, lo = staircase([1.2 * (level >= 0) for level in conversion.decisions] + [1.2], tsamp0 + 2e-9,
                            100e-9, 0.1e-9)
    columns = {"vo": vo, "vi": np.full(time.size, 0.3), "vr": np.full(time.size, VREF),
               "dhi": np.interp(time, hi_time, hi), "dlo": np.interp(time, lo_time, lo)}
    conversions = read_conversions(columns, time, tsamp0 + 0.5e-9, 1, 1.2)
    assert np.allclose(conversions[0].residues, conversion.residues, atol=1e-9)
    assert list(conversions[0].decisions) == list(conversion.decisions)
    with pytest.raises(ResidueError):
        read_conversions({"vo": vo}, time, tsamp0, 1, 1.2)
    with pytest.raises(ResidueError):
        read_conversions(columns, time, tsamp0, 3, 1.2)


def test_thresholds_bracket_each_comparator():
    conversions = run(inputs=(-0.46, 0.485, 0.2, -0.1), high=0.13, low=-0.11)
    brackets = thresholds(conversions)
    assert brackets["hi"][0] < 0.13 < brackets["hi"][1]
    assert brackets["lo"][0] < -0.11 < brackets["lo"][1]
    assert brackets["hi"][1] - brackets["hi"][0] < 0.1
    assert brackets["lo"][0] < brackets["hi"][0]
    with pytest.raises(ResidueError):
        thresholds(run(inputs=(0.0,)))


def test_reset_lead_least_over_edges_in_both_orders():
    time = np.linspace(0, 200e-9, 200001)

    def pulse(rise, fall):
        return np.where((time >= rise) & (time < fall), 1.2, 0.0)

    rst = pulse(1e-9, 4e-9) + pulse(101e-9, 4.3e-9 + 100e-9)
    early = pulse(4.5e-9, 50e-9) + pulse(104.1e-9, 150e-9)
    late = pulse(5e-9, 50e-9) + pulse(105e-9, 150e-9)
    lead = reset_lead(time, rst, [late, early], [0.0, 100e-9], 1.2)
    assert lead == pytest.approx(-0.2e-9, abs=2e-12)
    lead = reset_lead(time, rst, [early, late], [100e-9, 0.0], 1.2)
    assert lead == pytest.approx(-0.2e-9, abs=2e-12)
    assert reset_lead(time, rst, [late], [0.0], 1.2) == pytest.approx(1e-9, abs=2e-12)
    with pytest.raises(ResidueError):
        reset_lead(time, np.zeros(time.size), [late], [0.0], 1.2)
    with pytest.raises(ResidueError):
        reset_lead(time, rst, [np.zeros(time.size)], [0.0], 1.2)


def test_draw_spread():
    assert draw_spread([[200.0, 300.0], [200.0, 300.0]]) == 0.0
    assert draw_spread([[200.0, 300.0], [200.5, 299.0]]) == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Figures of the mdac_residue deck
# ------------------------------------------------------------------------------

SUPPLY = 1.2


def printed(conversions):
    """Figures as the deck echoes them, comparator outputs at the supply's rails."""
    figures = {}
    for index, conversion in enumerate(conversions, start=1):
        for k in range(8):
            key = 10 * index + k
            figures[f"res_{key}"] = conversion.residues[k]
            figures[f"dhi_{key}"] = SUPPLY if conversion.decisions[k] == 1 else 0.0
            figures[f"dlo_{key}"] = 0.0 if conversion.decisions[k] == -1 else SUPPLY
            figures[f"ref_{key}"] = conversion.vref[k]
    return figures


def test_deck_figures_give_the_known_gains():
    conversions = run(gain_a=2.006, gain_b=1.997)
    read = conversions_from_figures(printed(conversions), len(conversions), SUPPLY)
    for found, made in zip(read, conversions):
        assert np.array_equal(found.decisions, made.decisions)
    gain = residue_gain(read)
    assert gain.error_a_pct() == pytest.approx(0.3, abs=1e-6)
    assert gain.error_b_pct() == pytest.approx(-0.15, abs=1e-6)


def test_printed_count():
    conversions = run()
    figures = printed(conversions)
    assert printed_count(figures) == len(conversions) == 2
    assert printed_count(printed(conversions[:1])) == 1
    with pytest.raises(ResidueError, match="no conversion"):
        printed_count({"res_20": 0.1})


def test_deck_figures_missing_or_garbled_fail():
    figures = printed(run())
    with pytest.raises(ResidueError, match="conversion 3 lacks"):
        conversions_from_figures(figures, 3, SUPPLY)
    short = dict(figures)
    del short["dlo_15"]
    with pytest.raises(ResidueError, match="dlo_15"):
        conversions_from_figures(short, 2, SUPPLY)
    garbled = dict(figures, res_23=float("nan"))
    with pytest.raises(ResidueError, match="not numbers"):
        conversions_from_figures(garbled, 2, SUPPLY)

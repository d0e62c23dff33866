# ------------------------------------------------------------------------------
# test_pair_caps.py    Coupling asymmetry of the differential pairs
# ------------------------------------------------------------------------------
import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))

from pair_caps import (CapsError, clock_couplings, clock_nets, compare, femtofarads, main, mirror,  # noqa: E402
                       read_couplings, worst)

FOLDER = os.path.join(CASES, "pair_caps")


def case(name):
    return os.path.join(FOLDER, name)


def row(rows, p, other):
    return next(r for r in rows if r[0] == p and r[2] == other)


def test_values_and_units():
    assert femtofarads("3.51797e-14") == pytest.approx(35.1797)
    assert femtofarads("0.07131f") == pytest.approx(0.07131)
    assert femtofarads("1.5p") == pytest.approx(1500.0)
    assert femtofarads("2fF") == pytest.approx(2.0)
    with pytest.raises(CapsError):
        femtofarads("1.2x")


def test_mirror_names():
    assert mirror("inp") == "inn" and mirror("sn2") == "sp2"
    assert mirror("xcm2_r1p") == "xcm2_r1n"
    assert mirror("rst_b") == "rst_b"


def test_symmetric_netlist_reads_zero():
    couplings = read_couplings(case("symmetric.spice"))
    assert couplings[frozenset(("inn", "sp2"))] == pytest.approx(0.8)
    assert couplings[frozenset(("sn2", "von"))] == pytest.approx(2.25)
    rows = compare(couplings)
    assert max(abs(c_p - c_n) for *_, c_p, c_n in rows) < 1e-9
    assert worst(rows)[3] == pytest.approx(worst(rows)[4])


def test_planted_asymmetries_with_sign():
    rows = compare(read_couplings(case("planted.spice")))
    p, n, other, c_p, c_n = row(rows, "inp", "rst_b")
    assert (c_p, c_n) == (pytest.approx(3.48), pytest.approx(4.37))
    p, n, other, c_p, c_n = row(rows, "sp2", "vop")
    assert c_p - c_n == pytest.approx(2.2)
    p, n, other, c_p, c_n = row(rows, "inp", "vcm")
    assert c_p - c_n == pytest.approx(0.0)
    assert worst(rows)[:3] == ("sp2", "sn2", "vop")


def test_later_cell_is_not_read():
    couplings = read_couplings(case("planted.spice"))
    assert frozenset(("inp", "vss")) not in couplings


def test_coupling_from_both_halves_to_one_net_is_caught():
    rows = compare(read_couplings(case("swapped.spice")))
    p, n, other, c_p, c_n = row(rows, "inp", "vop")
    assert (c_p, c_n) == (pytest.approx(1.0), pytest.approx(0.0))
    p, n, other, c_p, c_n = row(rows, "inp", "von")
    assert (c_p, c_n) == (pytest.approx(0.0), pytest.approx(1.0))
    assert abs(worst(rows)[3] - worst(rows)[4]) == pytest.approx(1.0)


def test_worst_by_size_in_both_orders():
    first = worst(compare(read_couplings(case("worst_first.spice"))))
    last = worst(compare(read_couplings(case("worst_last.spice"))))
    assert first[:3] == ("sp2", "sn2", "clk_a") and first[3] - first[4] == pytest.approx(-0.7)
    assert last[:3] == ("sp2", "sn2", "clk_a") and last[3] - last[4] == pytest.approx(0.7)


def test_limit_sets_exit_status(capsys):
    assert main([case("symmetric.spice"), "--limit", "0.2"]) == 0
    assert main([case("planted.spice"), "--limit", "0.2"]) == 1
    assert "worst_summing_fF = +2.200" in capsys.readouterr().out


@pytest.mark.parametrize("name, cell", [("garbled.spice", "amp_core"), ("short_line.spice", "amp_core"),
                                        ("symmetric.spice", "missing"), ("absent.spice", "amp_core")])
def test_bad_input_fails(name, cell):
    with pytest.raises(CapsError):
        read_couplings(case(name), cell)
    assert main([case(name), "--cell", cell]) == 2


def clock_table(name):
    return {(node, clock): c for node, clock, c in clock_couplings(read_couplings(case(name)))}


def test_clock_couplings_known_answer():
    couplings = read_couplings(case("clocks.spice"))
    assert clock_nets(couplings) == (["rst", "rst_b", "clk_a", "clk_b", "xcm1_clk_a_b"],
                                     ["cmc1", "cmc2", "vrep", "xcm1_r1c", "xcm1_r1n", "xcm1_r1p"])
    table = clock_table("clocks.spice")
    assert table["vrep", "rst"] == pytest.approx(0.53)
    assert table["cmc1", "clk_a"] == pytest.approx(0.5)
    assert table["xcm1_r1c", "xcm1_clk_a_b"] == pytest.approx(0.12)
    assert table["xcm1_r1n", "clk_b"] == pytest.approx(0.05)
    assert table["cmc2", "rst_b"] == 0.0
    assert len(table) == 30


def test_clock_couplings_in_swapped_order():
    table, swapped = clock_table("clocks.spice"), clock_table("clocks_swapped.spice")
    assert swapped.keys() == table.keys()
    assert all(swapped[key] == pytest.approx(table[key]) for key in table)


def test_clocks_report(capsys):
    assert main([case("clocks.spice"), "--clocks"]) == 0
    out = capsys.readouterr().out
    assert "worst_clock_fF = 0.530 (rst-vrep)" in out
    assert "| cmc1       |        0.000 |        0.000 |        0.500 |" in out


@pytest.mark.parametrize("name", ["clocks_garbled.spice", "clocks_none.spice"])
def test_bad_clock_input_fails(name):
    with pytest.raises(CapsError):
        clock_nets(read_couplings(case(name)))
    assert main([case(name), "--clocks"]) == 2

# ------------------------------------------------------------------------------
# test_converter.py    Reading the converter runs
# ------------------------------------------------------------------------------
import pytest

from cyclic_adc.converter import check_valid_times, trim_bits
from cyclic_adc.spice import BenchError, assemble, parse_figures


def test_valid_pulses_one_conversion_apart():
    figures = {"tsamp0_ns": 1900.5, "valid_ns_1": 2650.6, "valid_ns_2": 3650.6, "valid_ns_3": 4650.4}
    check_valid_times("run", figures, 3)
    figures["valid_ns_3"] = 3650.6                # a failed measure keeps the old value
    with pytest.raises(BenchError):
        check_valid_times("run", figures, 3)


def test_valid_pulses_follow_the_first_sampling_edge():
    figures = {"tsamp0_ns": 1100.5, "valid_ns_1": 1850.6, "valid_ns_2": 2850.4}
    check_valid_times("run", figures, 2)
    figures["tsamp0_ns"] = 1900.5                 # pulses a whole conversion early
    with pytest.raises(BenchError):
        check_valid_times("run", figures, 2)
    del figures["tsamp0_ns"]
    with pytest.raises(BenchError):
        check_valid_times("run", figures, 2)


def test_trim_bits_order():
    assert trim_bits(8) == "trim0=0 trim1=0 trim2=0 trim3=1"
    assert trim_bits(1) == "trim0=1 trim1=0 trim2=0 trim3=0"
    with pytest.raises(BenchError):
        trim_bits(16)


def test_figures_and_deck_assembly():
    figures = parse_figures("a = 1.5\nb=2e-3\nnoise line\nc = nan\nx y = 3")
    assert sorted(figures) == ["a", "b", "c"]
    assert figures["a"] == 1.5 and figures["b"] == 2e-3 and figures["c"] != figures["c"]
    deck = assemble("* title\nR1 a 0 1\n.control\nop\n.endc\n.end\n", ".param vdd=1.2", "cells.spice",
                    overrides=[".param x=1"], control=["print v(a)"])
    lines = deck.splitlines()
    assert lines[0] == "* title" and lines[1] == ".param vdd=1.2" and lines[2] == ".include cells.spice"
    assert lines.index(".param x=1") < lines.index(".control") < lines.index("print v(a)") < lines.index(".endc")
    assert deck.count(".end\n") == 1
    with pytest.raises(BenchError):
        assemble("R1 a 0 1\n", "", "cells.spice")


def test_shim_reversal_is_counted_not_fatal():
    from cyclic_adc.spice import REVERSAL

    text = ("Error: time reversal (1.550535e-06->1.550533496e-06) in Icarus Shim VPI!\n"
            "code_1 = 12\nError: measure tvalid out of interval\n")
    assert len(REVERSAL.findall(text)) == 1
    assert "Error: measure" in REVERSAL.sub("", text)

# ------------------------------------------------------------------------------
# test_netlist.py    Loop-break probes
# ------------------------------------------------------------------------------
import pytest

from cyclic_adc.netlist import NetlistError, rename_terminal

TEXT = """* two cells
.subckt core vdd vss a b
XA1    vdd vss a b
+      out cmc ota w=1u
XCB    sp vxn cap_cmim w=14u l=14u
.ends core
.subckt other a b
XCB    a b cap_cmim w=1u l=1u
.ends other
"""


def test_renames_one_terminal_in_one_cell():
    text = rename_terminal(TEXT, "core", "XCB", 1, "vxn_cb", expect="vxn")
    assert "XCB sp vxn_cb cap_cmim w=14u l=14u" in text
    assert "XCB    a b cap_cmim w=1u l=1u" in text


def test_continuation_lines_and_order():
    text = rename_terminal(TEXT, "core", "XA1", 5, "cmc_ota", expect="cmc")
    assert "XA1 vdd vss a b out cmc_ota ota w=1u" in text
    text = rename_terminal(TEXT, "core", "XA1", 4, "out_x", expect="out")
    assert "XA1 vdd vss a b out_x cmc ota w=1u" in text


def test_wrong_terminal_or_instance_fails():
    with pytest.raises(NetlistError):
        rename_terminal(TEXT, "core", "XCB", 0, "x", expect="vxn")
    with pytest.raises(NetlistError):
        rename_terminal(TEXT, "core", "XNONE", 0, "x")
    with pytest.raises(NetlistError):
        rename_terminal(TEXT, "core", "XCB", 7, "x")
    with pytest.raises(NetlistError):
        rename_terminal(TEXT, "missing", "XCB", 0, "x")


PARENT = """* parent
.subckt top vdd vss a y
xgen  vdd vss a
+     p1 p2 gen
xuse  vdd vss p1 p2 y use
.ends top
"""


def test_detached_instance_leaves_its_nets_as_ports():
    from cyclic_adc.netlist import detach_instance

    text = detach_instance(PARENT, "top", "xgen", "top_static", ("p1", "p2"))
    lines = text.splitlines()
    assert lines[0] == ".subckt top_static vdd vss a y p1 p2"
    assert lines[-1] == ".ends top_static"
    assert not any(line.lower().startswith("xgen") for line in lines)
    assert any(line.startswith("xuse") for line in lines)
    with pytest.raises(NetlistError):
        detach_instance(PARENT, "top", "xgen", "top_static", ("p2", "p1"))
    with pytest.raises(NetlistError):
        detach_instance(PARENT, "top", "xnone", "top_static", ("p1", "p2"))
    with pytest.raises(NetlistError):
        detach_instance(PARENT, "other", "xgen", "top_static", ("p1", "p2"))


FLAT = """* extracted
.subckt core vdd vss sp vxn cmc
X1 sp vxn cap_cmim l=14u w=14u
X2 sp vop cap_cmim l=14u w=14u
X3 vxn cmc vss vss sg13_lv_nmos w=1u l=2u
X4 cmc rst vrep vss sg13_lv_nmos w=2u l=0.13u
.ends core
"""


def test_flat_probe_renames_by_connection():
    from cyclic_adc.netlist import rename_where

    text = rename_where(FLAT, "core", ("cap_cmim",), 1, "vxn", "vxn_cb", condition=(0, "sp"))
    assert "X1 sp vxn_cb cap_cmim l=14u w=14u" in text and "X2 sp vop cap_cmim" in text
    text = rename_where(FLAT, "core", ("sg13_lv_nmos",), 1, "cmc", "cmc_ota")
    assert "X3 vxn cmc_ota vss vss" in text and "X4 cmc rst vrep vss" in text
    with pytest.raises(NetlistError):
        rename_where(FLAT, "core", ("cap_cmim",), 1, "vxn", "vxn_cb", condition=(0, "sn"))
    with pytest.raises(NetlistError):
        rename_where(FLAT, "other", ("cap_cmim",), 1, "vxn", "vxn_cb")

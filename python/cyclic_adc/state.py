# ------------------------------------------------------------------------------
# state.py    Clocked transient, then the MDAC held in one phase
# ------------------------------------------------------------------------------
"""Fixture of the loop and noise benches.

Switched-capacitor nodes have no DC path, so an operating point of the static
circuit would take them from leakage. The residue fixture converts VIN = 0 at
each code and gives their voltages late in the amplify phase of cycle 1 and
late in the reset and track phase of cycle 0; the static decks hold them there
through 1 GH inductors and must reproduce the transient within 20 mV.
"""
import os

import numpy as np

from . import spice
from .netlist import NetlistError, detach_instance, rename_terminal, rename_where
from .residue import fixture_job, sample

OP_LIMIT_MV = 20.0
OFFSETS_S = {"amplify": 89.5e-9, "reset": -10.5e-9}      # from the sampling edge of each conversion
NODES = {"vop": "v(xadc.vop)", "von": "v(xadc.von)", "vxp": "v(xadc.xmdac.vxp)", "vxn": "v(xadc.xmdac.vxn)",
         "sump": "v(xadc.xmdac.sump)", "sumn": "v(xadc.xmdac.sumn)", "sp2": "v(xadc.xmdac.xcore.sp2)",
         "sn2": "v(xadc.xmdac.xcore.sn2)", "cmc1": "v(xadc.xmdac.xcore.cmc1)",
         "cmc2": "v(xadc.xmdac.xcore.cmc2)"}
HELD = ("sump", "sumn", "sp2", "sn2", "cmc1", "cmc2")
LATCHED = {"dhi": "v(dec_hi)", "dlo": "v(dec_lo)"}
# phase levels of the static decks, taken as they are in the transient
LEVELS = {name: f"v(xadc.{name})" for name in ("top_a", "bvin_a", "bvo_a", "amp_a", "top_b", "bvo_b", "amp_b",
                                               "rst", "mux_vin", "clk_a", "clk_b")}

# loop probes: (file, subckt, instance, terminal index, net it must be on, new net)
PROBES = (
    ("cells", "amp_core", "xcbp", 1, "vxn", "vxn_cb"),
    ("cells", "amp_core", "xcbn", 1, "vxp", "vxp_cb"),
    ("cells", "amp_core", "xa1", 6, "cmc1", "cmc1_ota"),
    ("cells", "amp_core", "xa2", 6, "cmc2", "cmc2_ota"),
    ("mdac", "mdac", "xcore", 6, "vxp", "vxp_drv"),
    ("mdac", "mdac", "xcore", 7, "vxn", "vxn_drv"),
)

# the same probes in a flat amp_core (extracted layout): (models, terminal, net, condition)
FLAT_PROBES = {
    "xcbp": (("cap_cmim",), 1, "vxn", (0, "sp2")),
    "xcbn": (("cap_cmim",), 1, "vxp", (0, "sn2")),
    "xa1": (("sg13_lv_nmos", "sg13_lv_pmos"), 1, "cmc1", None),
    "xa2": (("sg13_lv_nmos", "sg13_lv_pmos"), 1, "cmc2", None),
}

# nets that the phase generator drives in adc_analog, in its port order
PHASES = ("top_a", "bvin_a", "bvin_a_b", "bvo_a", "bvo_a_b", "amp_a", "amp_a_b", "top_b", "bvo_b", "bvo_b_b",
          "amp_b", "amp_b_b", "rst", "rst_b", "clk_a", "clk_b", "clkc", "mux_vin", "mux_vin_b", "mux_vo",
          "mux_vo_b")


def steady_state(header, netlist, folder, codes):
    """Node voltages of the residue fixture at VIN = 0, in the amplify and reset
    phases of one conversion at each code: {code: {state: {node: V}}}."""
    codes = tuple(codes)
    probes = dict(NODES, **LATCHED, **LEVELS)

    def steady_job(name):
        job = fixture_job(name, folder, header, netlist, codes, inputs=(0.0,))
        job["overrides"] = job["overrides"] + [".save " + " ".join(dict.fromkeys(probes.values()))]
        job["control"] = job["control"] + [f"let s_{key} = {vector}" for key, vector in probes.items()]
        job["control"].append("wrdata steady_nodes.txt " + " ".join(f"s_{key}" for key in probes))
        return job

    figures = spice.run_all([steady_job("steady")])[0]
    time, columns = read_columns(os.path.join(folder, "steady_nodes.txt"))
    supply = float(os.environ["SIGNOFF_VDD"])
    tsamp0 = figures["tsamp0_ns"] * 1e-9
    states = {}
    for index, code in enumerate(codes):
        states[code] = {}
        for state, offset in OFFSETS_S.items():
            at = tsamp0 + index * 1e-6 + offset
            values = {name: float(sample(time, np.real(columns[f"s_{name}"]), [at])[0]) for name in probes}
            values["phases"] = {}
            for name in LEVELS:
                level = values.pop(name) / supply
                if 0.1 < level < 0.9:
                    raise spice.BenchError(f"{name} is between levels at {at * 1e9:.1f} ns")
                values["phases"][f"p_{name}"] = int(level > 0.5)
            states[code][state] = values
    return states


def probed_netlists(netlist, folder):
    """Copies of the cells and of mdac with the loop wires split for the probes,
    and adc_static, which is adc_analog with its phases as ports."""
    texts = {"cells": spice.read(netlist), "mdac": spice.read(os.path.join(spice.ROOT, "spice", "mdac.sp"))}
    for where, subckt, instance, index, net, new_net in PROBES:
        try:
            texts[where] = rename_terminal(texts[where], subckt, instance, index, new_net, expect=net)
        except NetlistError:
            if instance not in FLAT_PROBES:
                raise
            models, terminal, flat_net, condition = FLAT_PROBES[instance]
            texts[where] = rename_where(texts[where], subckt, models, terminal, flat_net, new_net, condition)
    analog = spice.read(os.path.join(spice.ROOT, "spice", "adc_analog.sp"))
    texts["static"] = detach_instance(analog, "adc_analog", "xphase", "adc_static", PHASES)
    paths = {key: os.path.join(folder, name) for key, name in
             (("cells", "cells_probed.spice"), ("mdac", "mdac_probed.sp"), ("static", "adc_static.sp"))}
    for key, path in paths.items():
        with open(path, "w") as handle:
            handle.write(texts[key])
    return (paths["mdac"], paths["static"])


def hold_params(voltages, code):
    """Parameter lines that hold the floating nodes and set the phase levels."""
    return [f".param code={code} vin=0",
            ".param " + " ".join(f"h_{name}={voltages[name]:.6f}" for name in HELD + tuple(LATCHED)),
            ".param " + " ".join(f"{name}={value}" for name, value in voltages["phases"].items())]


def check_op(voltages, figures, prefix="op_"):
    """Largest difference (mV) between the static operating point and the transient."""
    missing = [name for name in NODES if prefix + name not in figures]
    if missing:
        raise spice.BenchError("operating point lacks " + ", ".join(missing))
    return max(abs(figures[prefix + name] - voltages[name]) for name in NODES) * 1e3


def require_op(op_error):
    """Prints the operating-point error and stops the bench above the limit."""
    print(f"op_error_mv = {op_error:.3f}")
    if op_error > OP_LIMIT_MV:
        raise spice.BenchError(f"operating point {op_error:.1f} mV from the transient (limit {OP_LIMIT_MV} mV)")


def read_columns(path):
    """A wrdata file with one scale: the scale and a dict of vectors (complex where written so)."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.BenchError(f"cannot read {path}: {error}") from error
    if not names or data.shape[1] != len(names) or data.shape[0] < 2:
        raise spice.BenchError(f"{path} is not a wrdata table")
    columns, index = {}, 1
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            columns[names[index]] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[names[index]] = data[:, index]
            index += 1
    return data[:, 0], columns

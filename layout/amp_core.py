#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# amp_core.py    Layout of the amplifier core in gdstk
# ------------------------------------------------------------------------------
import math
import sys

import gdstk

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Every size of spice/amp_core.sp, spice/ota.sp and spice/cmfb.sp, flattened.
# kind, total w (um), l (um), fingers, drain, gate, source, bulk. Nets of the
# children carry their instance as a prefix (a1_d1 is d1 of XA1).

MOS = {
    # A1, tail and trim
    "a1_mb":   ("n",  5.0,   1.0,  1, "ibias_a1", "ibias_a1", "vss", "vss"),
    "a1_mtm":  ("n", 63.8,   1.0, 14, "a1_tailm", "ibias_a1", "vss", "vss"),
    "a1_mta":  ("n",  1.32,  1.0,  2, "a1_taila", "ibias_a1", "vss", "vss"),
    "a1_mu0":  ("n",  0.66,  1.0,  1, "a1_u0",    "ibias_a1", "vss", "vss"),
    "a1_mu1":  ("n",  1.32,  1.0,  2, "a1_u1",    "ibias_a1", "vss", "vss"),
    "a1_mu2":  ("n",  2.64,  1.0,  4, "a1_u2",    "ibias_a1", "vss", "vss"),
    "a1_mu3":  ("n",  5.28,  1.0,  8, "a1_u3",    "ibias_a1", "vss", "vss"),
    "a1_s0m":  ("n",  1.0,   0.13, 1, "a1_u0", "trim0",     "a1_tailm", "vss"),
    "a1_s0a":  ("n",  1.0,   0.13, 1, "a1_u0", "a1_trimb0", "a1_taila", "vss"),
    "a1_s1m":  ("n",  1.0,   0.13, 1, "a1_u1", "trim1",     "a1_tailm", "vss"),
    "a1_s1a":  ("n",  1.0,   0.13, 1, "a1_u1", "a1_trimb1", "a1_taila", "vss"),
    "a1_s2m":  ("n",  1.0,   0.13, 1, "a1_u2", "trim2",     "a1_tailm", "vss"),
    "a1_s2a":  ("n",  1.0,   0.13, 1, "a1_u2", "a1_trimb2", "a1_taila", "vss"),
    "a1_s3m":  ("n",  1.0,   0.13, 1, "a1_u3", "trim3",     "a1_tailm", "vss"),
    "a1_s3a":  ("n",  1.0,   0.13, 1, "a1_u3", "a1_trimb3", "a1_taila", "vss"),
    "a1_i0n":  ("n",  0.3,   0.13, 1, "a1_trimb0", "trim0", "vss", "vss"),
    "a1_i1n":  ("n",  0.3,   0.13, 1, "a1_trimb1", "trim1", "vss", "vss"),
    "a1_i2n":  ("n",  0.3,   0.13, 1, "a1_trimb2", "trim2", "vss", "vss"),
    "a1_i3n":  ("n",  0.3,   0.13, 1, "a1_trimb3", "trim3", "vss", "vss"),
    "a1_i0p":  ("p",  0.6,   0.13, 1, "a1_trimb0", "trim0", "vdd", "vdd"),
    "a1_i1p":  ("p",  0.6,   0.13, 1, "a1_trimb1", "trim1", "vdd", "vdd"),
    "a1_i2p":  ("p",  0.6,   0.13, 1, "a1_trimb2", "trim2", "vdd", "vdd"),
    "a1_i3p":  ("p",  0.6,   0.13, 1, "a1_trimb3", "trim3", "vdd", "vdd"),
    # A1, signal path
    "a1_m1":   ("n", 24.1,   0.5,  4, "a1_d1", "inp", "a1_tailm", "vss"),
    "a1_m2":   ("n", 24.1,   0.5,  4, "a1_d2", "inn", "a1_tailm", "vss"),
    "a1_ma1":  ("n",  1.9,   0.5,  1, "a1_d2", "inp", "a1_taila", "vss"),
    "a1_ma2":  ("n",  1.9,   0.5,  1, "a1_d1", "inn", "a1_taila", "vss"),
    "a1_m3":   ("p", 28.0,   0.5,  4, "a1_d1", "a1_d1", "vdd", "vdd"),
    "a1_m4":   ("p", 28.0,   0.5,  4, "a1_d2", "a1_d2", "vdd", "vdd"),
    "a1_m5":   ("p", 14.0,   0.5,  2, "von",   "a1_d1", "vdd", "vdd"),
    "a1_m6":   ("p", 14.0,   0.5,  2, "vop",   "a1_d2", "vdd", "vdd"),
    "a1_m9":   ("p",  2.7,   0.5,  1, "a1_e1", "a1_d1", "vdd", "vdd"),
    "a1_m10":  ("p",  2.7,   0.5,  1, "a1_e2", "a1_d2", "vdd", "vdd"),
    "a1_m11":  ("n",  2.2,   2.0,  2, "a1_e1", "a1_e1", "vss", "vss"),
    "a1_m12":  ("n",  2.2,   2.0,  2, "a1_e2", "a1_e2", "vss", "vss"),
    "a1_m13":  ("n",  2.2,   2.0,  2, "vop",   "a1_e1", "vss", "vss"),
    "a1_m14":  ("n",  2.2,   2.0,  2, "von",   "a1_e2", "vss", "vss"),
    "a1_m7":   ("n",  8.5,   2.0,  5, "vop",   "cmc1",  "vss", "vss"),
    "a1_m8":   ("n",  8.5,   2.0,  5, "von",   "cmc1",  "vss", "vss"),
    # A2
    "a2_mb":   ("n",  5.0,   1.0,  1, "ibias_a2", "ibias_a2", "vss", "vss"),
    "a2_mt":   ("n", 150.0,  1.0, 30, "a2_tail", "ibias_a2", "vss", "vss"),
    "a2_m1":   ("n", 52.0,   0.5,  8, "a2_d1", "sp2", "a2_tail", "vss"),
    "a2_m2":   ("n", 52.0,   0.5,  8, "a2_d2", "sn2", "a2_tail", "vss"),
    "a2_m3":   ("p", 56.0,   0.5,  8, "a2_d1", "a2_d1", "vdd", "vdd"),
    "a2_m4":   ("p", 56.0,   0.5,  8, "a2_d2", "a2_d2", "vdd", "vdd"),
    "a2_m5":   ("p", 28.0,   0.5,  4, "vxp",   "a2_d1", "vdd", "vdd"),
    "a2_m6":   ("p", 28.0,   0.5,  4, "vxn",   "a2_d2", "vdd", "vdd"),
    "a2_m7":   ("n", 22.5,   2.0, 15, "vxn",   "cmc2",  "vss", "vss"),
    "a2_m8":   ("n", 22.5,   2.0, 15, "vxp",   "cmc2",  "vss", "vss"),
    # CM replica, vbias load, CM control resets
    "rt":      ("n",  5.0,   1.0,  1, "rt",   "ibias_a2", "vss", "vss"),
    "ri":      ("n",  3.47,  0.5,  1, "rd",   "vcm",  "rt",   "vss"),
    "rl":      ("p",  3.73,  0.5,  1, "rd",   "rd",   "vdd",  "vdd"),
    "ro":      ("p",  1.69,  0.5,  1, "vrep", "rd",   "vdd",  "vdd"),
    "rs":      ("n",  1.5,   2.0,  1, "vrep", "vrep", "vss",  "vss"),
    "mbv":     ("n",  3.6,   2.0,  1, "vbias", "vbias", "vss", "vss"),
    "rc1":     ("n",  2.0,   0.13, 1, "cmc1", "rst",  "vrep", "vss"),
    "rc2":     ("n",  2.0,   0.13, 1, "cmc2", "rst",  "vrep", "vss"),
}

# reset transmission gates: name, a, b, size (tg1 or tg4)
RESETS = [
    ("rip", "inp", "vcm", 1), ("rin", "inn", "vcm", 1), ("rsp", "sp2", "vcm", 1), ("rsn", "sn2", "vcm", 1),
    ("rop", "vop", "vcm", 4), ("ron", "von", "vcm", 4), ("rxp", "vxp", "vcm", 4), ("rxn", "vxn", "vcm", 4),
    ("rdi", "inp", "inn", 1), ("rds", "sp2", "sn2", 4), ("rdo", "vop", "von", 4), ("rdx", "vxp", "vxn", 4),
]
TG_SIZES = {1: ((1.0, 1), (2.0, 1)),       # NMOS (w, fingers), PMOS (w, fingers), l = 0.13 um
            4: ((4.0, 1), (16.0, 4))}
for name, a, b, size in RESETS:
    (wn, fn), (wp, fp) = TG_SIZES[size]
    MOS[name + "_n"] = ("n", wn, 0.13, fn, a, "rst", b, "vss")
    MOS[name + "_p"] = ("p", wp, 0.13, fp, a, "rst_b", b, "vcm")
    # A gate across a pair is drawn as two parallel halves with drain and source
    # exchanged. Side by side (the second reflected when it has one finger)
    # they are their own mirror image, tracks included.
    if b != "vcm":
        for side, gate, bulk, w, fingers in (("n", "rst", "vss", wn, fn), ("p", "rst_b", "vcm", wp, fp)):
            half = max(1, fingers // 2)
            MOS[f"{name}_{side}"] = (side, w / 2, 0.13, half, a, gate, b, bulk)
            MOS[f"{name}_{side}x"] = (side, w / 2, 0.13, half, b, gate, a, bulk)

# CMFB, one per amplifier: outputs, control node
CMFB = {"c1": ("vop", "von", "cmc1"), "c2": ("vxp", "vxn", "cmc2")}
CMFB_TG = [  # name, a, b, clock
    ("t1a", "r1p", "vcm", "a"), ("t1b", "r1n", "vcm", "a"), ("t1c", "r1c", "vrep", "a"),
    ("t1d", "r1p", "outp", "b"), ("t1e", "r1n", "outn", "b"), ("t1f", "r1c", "cmc", "b"),
    ("t2a", "r2p", "vcm", "b"), ("t2b", "r2n", "vcm", "b"), ("t2c", "r2c", "vrep", "b"),
    ("t2d", "r2p", "outp", "a"), ("t2e", "r2n", "outn", "a"), ("t2f", "r2c", "cmc", "a"),
]
for unit, (outp, outn, cmc) in CMFB.items():
    rename = {"outp": outp, "outn": outn, "cmc": cmc, "vcm": "vcm", "vrep": "vrep"}
    for phase in "ab":
        MOS[f"{unit}_i{phase}n"] = ("n", 0.3, 0.13, 1, f"{unit}_clk_{phase}_b", f"clk_{phase}", "vss", "vss")
        MOS[f"{unit}_i{phase}p"] = ("p", 0.6, 0.13, 1, f"{unit}_clk_{phase}_b", f"clk_{phase}", "vdd", "vdd")
    for name, a, b, phase in CMFB_TG:
        a_net = rename.get(a, f"{unit}_{a}")
        b_net = rename.get(b, f"{unit}_{b}")
        MOS[f"{unit}_{name}n"] = ("n", 0.3, 0.13, 1, a_net, f"clk_{phase}", b_net, "vss")
        MOS[f"{unit}_{name}p"] = ("p", 0.6, 0.13, 1, a_net, f"{unit}_clk_{phase}_b", b_net, "vdd")

# cap_cmim: top plate, bottom plate, w = l (um)
CAPS = {
    "cap": ("sp2", "vop", 14.1), "can": ("sn2", "von", 14.1),
    "cbp": ("sp2", "vxn", 14.1), "cbn": ("sn2", "vxp", 14.1),
    "cr":  ("vrep", "vss", 18.0),
}
for unit, (outp, outn, cmc) in CMFB.items():
    CAPS[f"{unit}_csp"] = (cmc, outp, 7.2)
    CAPS[f"{unit}_csn"] = (cmc, outn, 7.2)
    for pair in "12":
        for side in "pn":
            CAPS[f"{unit}_c{pair}{side}"] = (f"{unit}_r{pair}c", f"{unit}_r{pair}{side}", 3.6)

PORTS = ["vdd", "vss", "inp", "inn", "vop", "von", "vxp", "vxn", "vcm", "ibias_a1", "ibias_a2", "vbias",
         "trim0", "trim1", "trim2", "trim3", "rst", "rst_b", "clk_a", "clk_b"]
PROBED = ["sp2", "sn2", "cmc1", "cmc2", "vrep"]

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------
# Finger order of the common-centroid rows, one letter a finger. Each row ends
# in a dummy finger (x) tied to its outer strip.

MATCHED = {
    "a2_pair":   (("a2_m1", "a2_m2"), "x" + "AABBBBAA" * 2 + "x"),
    "a1_pair":   (("a1_m1", "a1_m2"), "x" + "AABBBBAA" + "x"),
    "a2_mirror": (("a2_m3", "a2_m4", "a2_m5", "a2_m6"), "x" + "AABBCCDDAABBBBAADDCCBBAA" + "x"),
    "a1_mirror": (("a1_m3", "a1_m4", "a1_m5", "a1_m6"), "x" + "AABBCCDDBBAA" + "x"),
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Blocks sit in two lines on either side of one routing channel, each block in
# its own guard ring. Names are MOS entries or matched groups, and a leading ~
# draws a row reflected. Every block that holds a pair net is its own mirror
# image with the halves exchanged, so that its drops can be placed in pairs.

RESET_WELL = "vcm"
RESET_ROWS = {   # NMOS, PMOS
    "inp": (["rip_n", "rdi_n", "~rdi_nx", "~rin_n"], ["rip_p", "rdi_p", "~rdi_px", "~rin_p"]),
    "sp2": (["rsp_n", "rds_n", "~rds_nx", "~rsn_n"], ["rsp_p", "rds_p", "rds_px", "~rsn_p"]),
    "out": (["rop_n", "rxp_n", "rdo_n", "rdx_n", "~rdx_nx", "~rdo_nx", "~rxn_n", "~ron_n"],
            ["rop_p", "rxp_p", "rdo_p", "rdx_p", "rdx_px", "rdo_px", "~rxn_p", "~ron_p"]),
}
CMFB_PAIRED = ["t1a", "t1d", "t2a", "t2d", "~t2e", "~t2b", "~t1e", "~t1b"]
CMFB_SINGLE = ["ia", "ib", "t1c", "t1f", "t2c", "t2f"]

# Capacitor arrays: the capacitor of each letter, then rows from the channel
# out, one letter a unit cell and x a dummy on vss. A capacitor's units share
# its CAPS area evenly. Each array is its own mirror image with the halves of
# every pair exchanged, and each capacitor of Ca, Cb and the CMFB sense pair has
# its centroid on the array's centre.
ARRAYS = {
    "mdac": ({"P": "cap", "N": "can", "Q": "cbp", "M": "cbn"},
             ["xxxxxxxxxx", "xPQMNPQMNx", "xNMQPNMQPx", "xxxxxxxxxx"]),
    "cr":   ({"R": "cr"}, ["R"]),
}
for unit in CMFB:
    ARRAYS[unit] = ({"S": f"{unit}_csp", "T": f"{unit}_csn", "A": f"{unit}_c1p", "B": f"{unit}_c1n",
                     "C": f"{unit}_c2p", "D": f"{unit}_c2n"},
                    ["TSABTS", "STCDST"])


def cmfb_rows(unit, names, side):
    return [("~" if name[0] == "~" else "") + f"{unit}_{name.lstrip('~')}{side}" for name in names]


ABOVE = [
    ("caps", "mdac"),
    ("n", "vss", ["a2_pair"]),
    ("n", "vss", RESET_ROWS["sp2"][0]),
    ("p", RESET_WELL, RESET_ROWS["sp2"][1]),
    ("p", RESET_WELL, RESET_ROWS["out"][1]),
    ("p", "vdd", ["a2_mirror"]),
    ("p", "vdd", ["a1_m9", "a1_mirror", "~a1_m10"]),
    ("p", "vdd", ["rl", "ro"]),
    ("caps", "cr"),
    ("caps", "c1"),
    ("p", "vdd", cmfb_rows("c1", CMFB_PAIRED, "p")),
    ("p", "vdd", cmfb_rows("c1", CMFB_SINGLE, "p")),
    ("caps", "c2"),
    ("p", "vdd", cmfb_rows("c2", CMFB_PAIRED, "p")),
    ("p", "vdd", cmfb_rows("c2", CMFB_SINGLE, "p")),
    ("p", "vdd", [f"a1_i{bit}p" for bit in range(4)]),
]
BELOW = [
    ("n", "vss", ["a1_ma1", "a1_pair", "~a1_ma2"]),
    ("n", "vss", RESET_ROWS["inp"][0]),
    ("p", RESET_WELL, RESET_ROWS["inp"][1]),
    ("n", "vss", RESET_ROWS["out"][0]),
    ("n", "vss", ["a2_mb", "a2_mt", "rt"]),
    ("n", "vss", ["a2_m7", "~a2_m8"]),
    ("n", "vss", ["a1_m11", "a1_m13", "a1_m7", "~a1_m8", "~a1_m14", "~a1_m12"]),
    ("n", "vss", ["a1_mb", "a1_mtm", "a1_mta", "a1_mu0", "a1_mu1", "a1_mu2", "a1_mu3"]
     + [f"a1_s{bit}{side}" for bit in range(4) for side in "ma"] + [f"a1_i{bit}n" for bit in range(4)]),
    ("n", "vss", ["ri", "rs", "mbv", "rc1", "rc2"]),
    ("n", "vss", cmfb_rows("c1", CMFB_PAIRED, "n")),
    ("n", "vss", cmfb_rows("c1", CMFB_SINGLE, "n")),
    ("n", "vss", cmfb_rows("c2", CMFB_PAIRED, "n")),
    ("n", "vss", cmfb_rows("c2", CMFB_SINGLE, "n")),
]

# Channel order, from the lower line up. Each differential pair runs on two
# neighbouring trunks between vss shields, so that both halves have the same
# neighbours. The summing pairs sit at the edge next to their own blocks to keep
# their drops short: inp and inn below, sp2 and sn2 above.
PAIRS = [("inp", "inn"), ("vop", "von"), ("vxp", "vxn"), ("a1_d1", "a1_d2"), ("a1_e1", "a1_e2"),
         ("a2_d1", "a2_d2")] + [(f"{unit}_r{k}p", f"{unit}_r{k}n") for unit in CMFB for k in "12"] + \
        [("sp2", "sn2")]
SUMMING = ("inp", "inn", "sp2", "sn2")
OUTPUTS = ("vop", "von", "vxp", "vxn")
MIRROR = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}

# The CM control nodes run as one group between shields, next to the CMFB
# pairs, and the clocks at the channel edges, so that only drops cross between
# the two. In a block that holds a CM node, every clock drop has vss wires on
# the grid on either side.
# Each clock sits at the edge of the line that holds most of its drops: NMOS
# gates below, PMOS gates above. A drop across the channel runs beside the other
# drops of its block all the way; with rst_b at the lower edge, those of the
# upper reset rows put 26 fF on vop.
CMFB_PAIRS = [(f"{unit}_r{k}p", f"{unit}_r{k}n") for unit in CMFB for k in "12"]
CONTROL = ["cmc1", "cmc2", "vrep"] + [f"{unit}_r{k}c" for unit in CMFB for k in "12"]
CM_NODES = set(CONTROL) | {net for pair in CMFB_PAIRS for net in pair}
CLOCKS_LOW = [("rst",), ("clk_a", "clk_b")]
CLOCKS_HIGH = [tuple(f"{unit}_clk_{phase}_b" for unit in CMFB for phase in "ab"), ("rst_b",)]
CLOCKS = {net for group in CLOCKS_LOW + CLOCKS_HIGH for net in group}

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1, MIM, VMIM = (66, 0), (67, 0), (125, 0), (126, 0), (36, 0), (129, 0)
METAL4_TEXT, METAL4_PIN = (50, 25), (50, 2)

GRID = 0.005
CONT_SIZE, CONT_PITCH = 0.16, 0.36
STRIP_END, STRIP_MID = 0.34, 0.38        # Activ beside a gate: end strip, shared strip
GATE_EXT = 0.18
STRIP_W = 0.21                           # M1 on S/D, wide enough for Via1
VIA = 0.19
TRACK0, TRACK_PITCH = 0.15, 0.42         # M2 tracks over the fingers
BAR_LOW, BAR_HIGH = 0.40, 0.70           # gate bars, from the Activ edge
RING_CLEAR, RING_W = 0.45, 0.34
ROW_GAP = 0.45
BLOCK_GAP = 1.2
X_PITCH = 0.42                           # vertical wires
Y_PITCH = 0.44                           # channel trunks
SUMMING_GAP = 1.2                        # extra space around a summing-node trunk
OUTPUT_GAP = 0.8                         # and around an output trunk
SHIELD_OVERHANG = 1.0                    # shield past the trunks beside it
LANDING_MARGIN = 0.15                    # via landing from the end of a bar
TAB_STEP = 4                             # wires between tabs of stacked array units

cell = gdstk.Cell("amp_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    # centre first, so that both edges land on the grid and the size holds
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts_along(x0, x1, y, pitch=CONT_PITCH):
    """Contacts centred on y, evenly spread from x0 to x1 (the span holds their edges)."""
    count = max(1, int((x1 - x0 - CONT_SIZE) / pitch + 1e-6) + 1)
    step = (x1 - x0 - CONT_SIZE) / (count - 1) if count > 1 else 0
    for index in range(count):
        x = x0 + CONT_SIZE / 2 + index * step if count > 1 else (x0 + x1) / 2
        square(CONT, x, y, CONT_SIZE)


def contacts_up(x, y0, y1):
    count = max(1, int((y1 - y0 - CONT_SIZE) / CONT_PITCH + 1e-6) + 1)
    step = (y1 - y0 - CONT_SIZE) / (count - 1) if count > 1 else 0
    for index in range(count):
        y = y0 + CONT_SIZE / 2 + index * step if count > 1 else (y0 + y1) / 2
        square(CONT, x, y, CONT_SIZE)


class Terminal:
    """A piece of one net that a vertical wire can land on: an M2 track or an M1 bar."""

    def __init__(self, net, layer, y, x0, x1, trunk=None):
        self.net, self.layer, self.y, self.x0, self.x1 = net, layer, y, x0, x1
        self.trunk = trunk or net
        self.x = None
        self.avoid = ()                  # tab positions its drop keeps clear of
        self.guard = False               # vss wires on either side of its drop
        self.clear = False               # an empty wire on either side of its drop
        self.reach = y                   # far end of its drop

    def span(self):
        return self.x0 + LANDING_MARGIN, self.x1 - LANDING_MARGIN


# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------

class FingerRow:
    """One Activ strip of fingers: gate nets per finger, S/D nets per strip."""

    def __init__(self, name, kind, wf, length, gates, strips, dummies=(), reflected=False, guarded=False):
        self.name, self.kind, self.wf, self.length = name, kind, wf, length
        self.guarded = guarded
        self.gates, self.strips, self.dummies = gates, strips, set(dummies)
        self.width_activ = 2 * STRIP_END + len(gates) * length + (len(gates) - 1) * STRIP_MID
        gate_nets = list(dict.fromkeys(net for index, net in enumerate(gates) if index not in self.dummies))
        self.top_net = gate_nets[0]
        self.bottom_net = gate_nets[1] if len(gate_nets) > 1 else None
        nets = list(dict.fromkeys(strips))
        self.track_nets = nets
        self.sbar_net = None
        fits = int((max(wf, 0.45) - 2 * 0.145) / TRACK_PITCH + 1e-6) + 1
        if len(nets) > fits:
            if self.bottom_net is not None or len(nets) - 1 > fits:
                raise ValueError(f"{name}: {len(nets)} strip nets do not fit fingers {wf} um wide")
            self.sbar_net = nets[0]
            self.track_nets = nets[1:]
        # The halves of a pair take mirrored heights, so that the row turned
        # upside down with its halves exchanged has its tracks in the same order.
        halves = [net for net in self.track_nets if MIRROR.get(net) in self.track_nets]
        firsts = [net for net in halves if self.track_nets.index(net) < self.track_nets.index(MIRROR[net])]
        rest = [net for net in self.track_nets if net not in halves]
        self.track_nets = firsts + rest + [MIRROR[net] for net in reversed(firsts)]
        # track heights are kept from the unreflected row, so that mirrored rows match
        if reflected:
            self.gates, self.strips = gates[::-1], strips[::-1]
            self.dummies = {len(gates) - 1 - index for index in self.dummies}
        # a summing-node or guarded clock landing keeps the wire on either side
        landing_nets = [self.top_net, self.bottom_net, self.sbar_net] + self.track_nets
        terminals = sum(1 + 2 * self.clear(net) for net in landing_nets if net is not None)
        self.width = max(self.width_activ, terminals * X_PITCH + 2 * LANDING_MARGIN)
        self.low = -BAR_HIGH if (self.bottom_net or self.sbar_net) else -GATE_EXT
        self.high = wf + BAR_HIGH

    def clear(self, net):
        return net in SUMMING or (self.guarded and net in CLOCKS)

    def gate_x(self, index):
        return STRIP_END + index * (self.length + STRIP_MID)

    def strip_x(self, index):
        if index == 0:
            return 0.15
        return self.gate_x(index - 1) + self.length + STRIP_MID / 2 if index < len(self.gates) else \
            self.width_activ - 0.15

    def draw(self, x0, y0):
        """Draws the row with its Activ corner at (x0 + offset, y0); returns its terminals."""
        wf, length = self.wf, self.length
        ox = x0 + (self.width - self.width_activ) / 2
        rect(ACTIV, ox, y0, ox + self.width_activ, y0 + wf)
        strip_top = max(wf, 0.45)
        bar_mid = (BAR_LOW + BAR_HIGH) / 2

        # gates
        # A dummy is tied at both ends when the row has two gate bars, so that
        # the bars see the same ties.
        top, bottom = [], []
        tie_levels = [wf + bar_mid] + ([-bar_mid] if self.bottom_net else [])
        for index, net in enumerate(self.gates):
            gx = ox + self.gate_x(index)
            if index in self.dummies:
                rect(GATPOLY, gx, y0 - (BAR_HIGH if self.bottom_net else GATE_EXT), gx + length,
                     y0 + wf + BAR_HIGH)
                side = 0 if index == 0 else len(self.strips) - 1
                sx = ox + self.strip_x(side)
                for level in tie_levels:
                    end = level + (0.12 if level > 0 else -0.12)
                    square(CONT, gx + length / 2, y0 + level, CONT_SIZE)
                    rect(METAL1, sx - STRIP_W / 2, y0 + wf / 2, sx + STRIP_W / 2, y0 + end)
                    rect(METAL1, min(sx - STRIP_W / 2, gx + length / 2 - 0.13), y0 + level - 0.12,
                         max(sx + STRIP_W / 2, gx + length / 2 + 0.13), y0 + level + 0.12)
            elif net == self.top_net:
                rect(GATPOLY, gx, y0 - GATE_EXT, gx + length, y0 + wf + BAR_HIGH)
                top.append(gx)
            else:
                rect(GATPOLY, gx, y0 - BAR_HIGH, gx + length, y0 + wf + GATE_EXT)
                bottom.append(gx)
        # Both bars of a two-net row span every live gate, so that they are of
        # one length.
        terminals = []
        for xs, yb, net in ((top, y0 + wf + bar_mid, self.top_net), (bottom, y0 - bar_mid, self.bottom_net)):
            if not xs:
                continue
            bx0, bx1 = min(top + bottom), max(top + bottom) + length
            if bx1 - bx0 < 0.30:
                grow = (0.30 - (bx1 - bx0)) / 2
                bx0, bx1 = bx0 - grow, bx1 + grow
            rect(GATPOLY, bx0, yb - 0.15, bx1, yb + 0.15)
            contacts_along(bx0 + 0.07, bx1 - 0.07, yb)
            # The M1 bar spans the row, so that a pad fits on a short gate. Beside
            # dummies it stops at the poly, clear of their ties.
            mx0, mx1 = (bx0, bx1) if self.dummies else (min(bx0, x0), max(bx1, x0 + self.width))
            rect(METAL1, mx0, yb - 0.12, mx1, yb + 0.12)
            terminals.append(Terminal(net, METAL1, yb, mx0, mx1))

        # strips
        # tracks of a row with two gate bars sit midway between them
        first = TRACK0
        if self.bottom_net:
            first = snap(max(TRACK0, (strip_top - (len(self.track_nets) - 1) * TRACK_PITCH) / 2))
        tracks = {net: y0 + first + index * TRACK_PITCH for index, net in enumerate(self.track_nets)}
        for index, net in enumerate(self.strips):
            sx = ox + self.strip_x(index)
            contacts_up(sx, y0 + 0.07, y0 + wf - 0.07)
            if net == self.sbar_net:
                rect(METAL1, sx - STRIP_W / 2, y0 - bar_mid, sx + STRIP_W / 2, y0 + wf)
            else:
                rect(METAL1, sx - STRIP_W / 2, y0, sx + STRIP_W / 2, y0 + strip_top)
                square(VIA1, sx, tracks[net], VIA)
        if self.sbar_net:
            rect(METAL1, x0, y0 - bar_mid - 0.12, x0 + self.width, y0 - bar_mid + 0.12)
            terminals.append(Terminal(self.sbar_net, METAL1, y0 - bar_mid, x0, x0 + self.width))
        for net, ty in tracks.items():
            rect(METAL2, x0, ty - 0.1, x0 + self.width, ty + 0.1)
            terminals.append(Terminal(net, METAL2, ty, x0, x0 + self.width))
        self.activ_box = (ox, y0, ox + self.width_activ, y0 + wf)
        for terminal in terminals:
            terminal.guard = self.guarded and terminal.net in CLOCKS
        return terminals


def single_row(name, reflected, guarded):
    kind, w, length, fingers, drain, gate, source, _ = MOS[name]
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return FingerRow(name, kind, round(w / fingers, 4), length, [gate] * fingers, strips, reflected=reflected,
                     guarded=guarded)


def matched_row(name):
    devices, pattern = MATCHED[name]
    entries = [MOS[device] for device in devices]
    kind, w, length, fingers = entries[0][:4]
    wf = round(w / fingers, 4)
    source = entries[0][6]
    letters = {chr(ord("A") + index): entry for index, entry in enumerate(entries)}
    for letter, entry in letters.items():
        count = pattern.count(letter)
        if entry[6] != source or abs(entry[1] / entry[3] - wf) > 1e-6 or count != entry[3]:
            raise ValueError(f"{name}: pattern does not fit device {letter}")
    gates, strips = [], [source]
    for index, letter in enumerate(pattern):
        if letter == "x":
            gates.append(source)
            strips.append(source)
        else:
            gates.append(letters[letter][5])
            # fingers come in pairs around a drain
            strips.append(letters[letter][4] if strips[-1] == source else source)
    return FingerRow(name, kind, wf, length, gates, strips, dummies=(0, len(pattern) - 1))


def make_row(name, guarded):
    if name in MATCHED:
        return matched_row(name)
    return single_row(name.lstrip("~"), name.startswith("~"), guarded)


def row_nets(name):
    devices = MATCHED[name][0] if name in MATCHED else [name.lstrip("~")]
    return {net for device in devices for net in MOS[device][4:7]}


# ------------------------------------------------------------------------------
# Blocks and capacitors
# ------------------------------------------------------------------------------

class Block:
    """Finger rows side by side inside one guard ring of their bulk."""

    def __init__(self, kind, bulk, names):
        self.kind, self.bulk = kind, bulk
        guarded = any(row_nets(name) & CM_NODES for name in names)
        self.rows = [make_row(name, guarded) for name in names]
        inner = sum(row.width for row in self.rows) + ROW_GAP * (len(self.rows) - 1)
        self.low = min(row.low for row in self.rows) - RING_CLEAR - RING_W
        self.high = max(row.wf + BAR_HIGH for row in self.rows) + RING_CLEAR + RING_W
        self.margin = RING_CLEAR + RING_W + (0.3 if kind == "p" else 0.0)
        self.width = inner + 2 * self.margin
        self.height = self.high - self.low + (0.6 if kind == "p" else 0.0)

    def draw(self, x0, y_edge, above):
        """Draws the block from x0 with its outer edge on y_edge at the channel."""
        well = 0.3 if self.kind == "p" else 0.0
        base = y_edge + well - self.low if above else y_edge - well - self.high
        terminals = []
        x = x0 + self.margin
        for row in self.rows:
            terminals += row.draw(x, base)
            x += row.width + ROW_GAP
        # one implant over every PMOS row, because gaps between rows' own would be too narrow
        if self.kind == "p":
            boxes = [row.activ_box for row in self.rows]
            rect(PSD, min(b[0] for b in boxes) - 0.3, min(b[1] for b in boxes) - 0.3,
                 max(b[2] for b in boxes) + 0.3, max(b[3] for b in boxes) + 0.3)

        # ring
        rx0, rx1 = x0 + well, x0 + self.width - well
        ry0, ry1 = base + self.low, base + self.high
        for sx0, sy0, sx1, sy1 in ((rx0, ry0, rx1, ry0 + RING_W), (rx0, ry1 - RING_W, rx1, ry1),
                                   (rx0, ry0, rx0 + RING_W, ry1), (rx1 - RING_W, ry0, rx1, ry1)):
            rect(ACTIV, sx0, sy0, sx1, sy1)
            rect(METAL1, sx0, sy0, sx1, sy1)
        contacts_along(rx0 + 0.09, rx1 - 0.09, ry0 + RING_W / 2)
        contacts_along(rx0 + 0.09, rx1 - 0.09, ry1 - RING_W / 2)
        for cx in (rx0 + RING_W / 2, rx1 - RING_W / 2):
            contacts_up(cx, ry0 + RING_W + 0.2, ry1 - RING_W - 0.2)
        if self.kind == "n":
            rect(PSD, rx0 - 0.1, ry0 - 0.1, rx1 + 0.1, ry0 + RING_W + 0.1)
            rect(PSD, rx0 - 0.1, ry1 - RING_W - 0.1, rx1 + 0.1, ry1 + 0.1)
            rect(PSD, rx0 - 0.1, ry0 - 0.1, rx0 + RING_W + 0.1, ry1 + 0.1)
            rect(PSD, rx1 - RING_W - 0.1, ry0 - 0.1, rx1 + 0.1, ry1 + 0.1)
        else:
            rect(NWELL, x0, ry0 - well, x0 + self.width, ry1 + well)
        ring_y = ry0 + RING_W / 2 if above else ry1 - RING_W / 2
        terminals.append(Terminal(self.bulk, METAL1, ring_y, rx0 + RING_W, rx1 - RING_W))
        return terminals


class Capacitor:
    """A cap_cmim with a TopMetal1 tab down to its top-plate landing. A dummy
    has its plates strapped together on vss."""

    def __init__(self, top_net, bottom_net, size, shift=0):
        self.top_net, self.bottom_net, self.size = top_net, bottom_net, size
        self.shift = shift               # tab moved this many wires toward the axis
        self.width = self.size + 1.2
        self.height = self.size + 1.2 + 2.3

    def draw(self, x0, y_edge, axis):
        size = self.size
        mx, my = x0 + 0.6, y_edge + 2.3 + 0.6
        rect(MIM, mx, my, mx + size, my + size)
        rect(METAL5, mx - 0.6, my - 0.6, mx + size + 0.6, my + size + 0.6)
        count = int((size - 0.72 + 0.84) / 1.26 + 1e-6)
        first = (size - (count * 1.26 - 0.84)) / 2
        for ix in range(count):
            for iy in range(count):
                rect(VMIM, mx + first + ix * 1.26, my + first + iy * 1.26,
                     mx + first + ix * 1.26 + 0.42, my + first + iy * 1.26 + 0.42)
        low, high = first - 0.42, first + count * 1.26 - 0.84 + 0.42
        # top-plate tab and its landing below the bottom plate
        # The tab goes to the grid wire nearest the centre, a tie toward the
        # axis of the group, so that mirrored capacitors get mirrored tabs.
        # Tabs of units further out move toward the axis, clear of the drops
        # from the units nearer the channel, as far as the MIM allows. The
        # TopMetal1 plate widens over a moved tab, which would otherwise leave
        # a sliver under the minimum width beside it.
        offset = mx + size / 2 - axis
        shift = min(self.shift, math.floor((size / 2 - 0.82 - X_PITCH / 2) / X_PITCH + 1e-6))
        wires = max(0, math.floor(abs(offset) / X_PITCH + 0.5 - 1e-6) - shift)
        cx = snap(axis + math.copysign(wires * X_PITCH, offset))
        rect(TOPMETAL1, min(mx + low, cx - 0.82), my + low, max(mx + high, cx + 0.82), my + high)
        pad_y = my - 0.6 - 0.65 - 0.5
        rect(TOPMETAL1, cx - 0.82, pad_y - 0.63, cx + 0.82, my + low + 1.0)
        rect(METAL5, cx - 0.5, pad_y - 0.5, cx + 0.5, pad_y + 0.5)
        square(TOPVIA1, cx, pad_y, 0.42)
        bottom = Terminal(self.bottom_net, METAL5, my - 0.3, mx - 0.3, mx + size + 0.3)
        bottom.avoid = (cx,)
        if self.top_net == self.bottom_net:
            rect(METAL5, cx - 0.5, pad_y, cx + 0.5, my - 0.5)
            return [bottom]
        top = Terminal(self.top_net, METAL5, pad_y, cx, cx)
        top.x = cx
        return [top, bottom]


class CapacitorArray:
    """Unit capacitors on a grid, rows from the channel out."""

    def __init__(self, name):
        letters, rows = ARRAYS[name]
        counts = {letter: sum(row.count(letter) for row in rows) for letter in letters}
        sizes = {letter: CAPS[cap][2] / math.sqrt(counts[letter]) for letter, cap in letters.items()}
        dummy = max(sizes.values())
        self.units, filled = [], 0
        for row in rows:
            line = []
            for letter in row:
                if letter == "x":
                    line.append(Capacitor("vss", "vss", dummy))
                else:
                    top, bottom, _ = CAPS[letters[letter]]
                    line.append(Capacitor(top, bottom, sizes[letter], shift=TAB_STEP * filled))
            if set(row) != {"x"}:
                filled += 1
            self.units.append(line)
        self.pitch_x = max(unit.width for line in self.units for unit in line) + 0.8
        self.pitch_y = max(unit.height for line in self.units for unit in line) + 0.8
        self.width = max(len(line) for line in self.units) * self.pitch_x - 0.8

    def draw(self, x0, y_edge, axis):
        """Draws the units; the drops of the outer units pass between those of
        the inner ones, so every bottom-plate drop keeps clear of all tabs and
        has an empty wire on either side."""
        terminals = []
        for index, line in enumerate(self.units):
            for column, unit in enumerate(line):
                left = x0 + column * self.pitch_x + (self.pitch_x - 0.8 - unit.width) / 2
                terminals += unit.draw(left, y_edge + index * self.pitch_y, axis)
        if len(self.units) > 1:
            tabs = tuple(t.avoid[0] for t in terminals if t.avoid)
            for t in terminals:
                if t.avoid:
                    t.avoid, t.clear = tabs, t.net != "vss"
        return terminals


# ------------------------------------------------------------------------------
# Landings and channel
# ------------------------------------------------------------------------------

def mirror_pairs(terminals, axis, channel_y):
    """Pairs each terminal with its mirror image about the axis, a copy standing
    in for a terminal that is its own image. Returns None unless all are paired."""
    mate = {}
    for t in terminals:
        if t in mate:
            continue
        for u in terminals:
            if u is not t and u not in mate and u.net == MIRROR.get(t.net, t.net) and u.layer == t.layer \
                    and abs(u.x0 + t.x1 - 2 * axis) < 0.01 and abs(u.x1 + t.x0 - 2 * axis) < 0.01:
                mate[t], mate[u] = u, t
                # Both drops reach as far from the channel as the farther of
                # the two, so that they pass over the same ground.
                t.reach = u.reach = max((t.y, u.y), key=lambda y: abs(y - channel_y))
                break
        else:
            if MIRROR.get(t.net, t.net) != t.net or abs(t.x0 + t.x1 - 2 * axis) > 0.01:
                return None
            copy = Terminal(t.net, t.layer, t.y, t.x0, t.x1, t.trunk)
            copy.avoid, copy.guard, copy.clear = t.avoid, t.guard, t.clear
            mate[t], mate[copy] = copy, t
    return mate


def allocate(terminals, used, axis=None, channel_y=0.0):
    """Gives each terminal its own vertical wire on the X_PITCH grid inside its span.

    Summing-node drops go first and keep the wire on either side empty, and
    guarded clock drops keep it for their vss wires. In a block that is its own
    mirror image about the axis, every drop is placed with its mirror, so that
    both halves of a pair have the same neighbours. Returns the terminals added
    as mirrors."""
    waiting = [t for t in terminals if t.x is None]
    mate = mirror_pairs(waiting, axis, channel_y) if axis is not None else None
    centre = round(2 * axis / X_PITCH) if mate else None
    added = [t for t in mate if t not in waiting] if mate else []

    def free(k, clear):
        return k not in used and not (clear and (k - 1 in used or k + 1 in used))

    for terminal in sorted(waiting, key=lambda t: (t.net not in SUMMING and not t.guard, t.x1 - t.x0)):
        if terminal.x is not None:
            continue
        low, high = terminal.span()
        first, last = int(-(-low // X_PITCH)), int(high // X_PITCH)
        clear = terminal.net in SUMMING or terminal.guard or terminal.clear
        slots = [k for k in range(first, last + 1) if free(k, clear)
                 and all(abs(k * X_PITCH - x) > 0.9 for x in terminal.avoid)]
        if mate:
            other = mate[terminal]
            slots = [k for k in slots if abs(centre - 2 * k) > clear and free(centre - k, clear)
                     and all(abs((centre - k) * X_PITCH - x) > 0.9 for x in other.avoid)]
        if not slots:
            raise ValueError(f"no landing left for {terminal.net} between {low:.2f} and {high:.2f}")
        middle = (low + high) / 2
        k = min(slots, key=lambda k: (abs(k * X_PITCH - middle), k))
        places = [(terminal, k)] + ([(mate[terminal], centre - k)] if mate else [])
        for t, slot in places:
            used.update((slot - 1, slot, slot + 1) if clear else (slot,))
            t.x = snap(slot * X_PITCH)
    return added


def channel_order(nets):
    """Trunk names from the lower line up, each group between vss shields named
    shield0, shield1, ..."""
    middle = [pair for pair in PAIRS[1:-1] if pair[0] in nets and pair not in CMFB_PAIRS]
    cmfb = [pair for pair in CMFB_PAIRS if pair[0] in nets]
    placed = {net for group in PAIRS + CLOCKS_LOW + CLOCKS_HIGH for net in group} | set(CONTROL)
    groups = [PAIRS[0]] + CLOCKS_LOW + middle + [sorted(nets - placed), CONTROL] + cmfb + CLOCKS_HIGH + [PAIRS[-1]]
    order = []
    for index, group in enumerate(groups):
        order += [f"shield{index}"] + [net for net in group if net in nets]
    return order + [f"shield{len(groups)}"]


def pad_stack(layers, x, y):
    """Vias and pads from the landing layer up through the given via layers."""
    pads = {VIA1: METAL2, VIA2: METAL3, VIA3: METAL4, VIA4: METAL5}
    for via in layers:
        square(via, x, y, VIA)
        metal = pads[via]
        rect(metal, x - 0.1, y - 0.36, x + 0.1, y + 0.36)


def main(path):
    blocks_above, blocks_below = [], []
    for spec in ABOVE:
        blocks_above.append(CapacitorArray(spec[1]) if spec[0] == "caps" else Block(*spec))
    for spec in BELOW:
        blocks_below.append(Block(*spec))

    nets = {net for entry in MOS.values() for net in entry[4:8]}
    nets |= {net for entry in CAPS.values() for net in entry[:2]}

    # trunk heights, with room around summing and output trunks
    order = channel_order(nets)
    room = {net: SUMMING_GAP if net in SUMMING else OUTPUT_GAP if net in OUTPUTS else 0.0 for net in order}
    channel_low, y, trunk_y = 0.0, 0.0, {}
    for index, key in enumerate(order):
        y += Y_PITCH + max(room[key], room[order[index - 1]] if index else 0.0)
        trunk_y[key] = y
    channel_high = y + Y_PITCH

    # Each block is centred on a wire of the grid, so that its drops can be
    # placed in mirror pairs.
    def centred(x, width):
        return snap(math.ceil((x + width / 2) / X_PITCH) * X_PITCH - width / 2)

    groups_above, x = [], 0.0
    for block in blocks_above:
        x = centred(x, block.width)
        axis = x + block.width / 2
        if isinstance(block, CapacitorArray):
            terminals = block.draw(x, channel_high + 0.5, axis)
        else:
            terminals = block.draw(x, channel_high + 0.5, above=True)
        groups_above.append((terminals, axis))
        x += block.width + BLOCK_GAP
    width_above = x

    groups_below, x = [], 0.0
    for block in blocks_below:
        x = centred(x, block.width)
        groups_below.append((block.draw(x, channel_low - 0.5, above=False), x + block.width / 2))
        x += block.width + BLOCK_GAP
    width_below = x

    above, below, used_above, used_below = [], [], set(), set()
    for groups, terminals, used in ((groups_above, above, used_above), (groups_below, below, used_below)):
        for group, axis in groups:
            for t in group:
                if t.x is not None:
                    k = round(t.x / X_PITCH)
                    used.update((k - 1, k, k + 1) if t.net in SUMMING else (k,))
        for group, axis in groups:
            terminals += group + allocate(group, used, axis, (channel_low + channel_high) / 2)

    # trunk spans, both halves of a pair over the union of their own
    span = {}
    for t in above + below:
        low, high = span.get(t.trunk, (t.x, t.x))
        span[t.trunk] = (min(low, t.x), max(high, t.x))
    for p, n in PAIRS:
        if p in span:
            span[p] = span[n] = (min(span[p][0], span[n][0]), max(span[p][1], span[n][1]))

    # vss wires beside the guarded clock drops, each line's on the shield at its edge
    guards = {order[-1]: (above, METAL3, VIA3), order[0]: (below, METAL5, VIA4)}
    guard_x = {key: sorted({snap(t.x + side) for t in terminals if t.guard for side in (-X_PITCH, X_PITCH)})
               for key, (terminals, _, _) in guards.items()}

    # Shields reach past the trunks on either side, and each lands on the
    # nearest guard ring of the lower line.
    rings = [t for t in below if t.net == "vss" and t.layer == METAL1 and t.x1 - t.x0 > 4 * X_PITCH]
    landings = []
    for index, key in enumerate(order):
        if not key.startswith("shield"):
            continue
        sides = [span[k] for k in order[max(0, index - 1):index + 2] if k in span]
        sides += [(x, x) for x in guard_x.get(key, [])]
        low = min(side[0] for side in sides) - SHIELD_OVERHANG
        high = max(side[1] for side in sides) + SHIELD_OVERHANG
        span[key] = (low, high)
        ring = max(rings, key=lambda t: min(t.x1, high) - max(t.x0, low))
        landings.append(Terminal("vss", METAL1, ring.y, max(ring.x0, low), min(ring.x1, high), trunk=key))
    allocate(landings, used_below)
    below += landings

    # trunks
    for key, (low, high) in span.items():
        y = trunk_y[key]
        rect(METAL4, low - 0.15, y - 0.1, high + 0.15, y + 0.1)
        if key in PORTS or key in PROBED:
            first = next(t.x for t in above + below if t.trunk == key)
            cell.add(gdstk.Label(key, (snap(first), snap(y)), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))
            if key in PORTS:
                rect(METAL4_PIN, low - 0.15, y - 0.1, high + 0.15, y + 0.1)
    missing = [port for port in PORTS if port not in span]
    if missing:
        raise ValueError("ports with no wire: " + ", ".join(missing))

    # Drops above the channel are on Metal3, below on Metal5. A drop of a pair
    # net runs on to the farther trunk of its pair, so that both halves have
    # drops of one length.
    def far_end(key, pick):
        return pick(trunk_y[key], trunk_y[MIRROR[key]]) if key in MIRROR else trunk_y[key]

    for t in above:
        y = trunk_y[t.trunk]
        if t.layer == METAL1:
            pad_stack((VIA1, VIA2), t.x, t.y)
        elif t.layer == METAL2:
            square(VIA2, t.x, t.y, VIA)
        else:
            pad_stack((VIA4, VIA3), t.x, t.y)
        square(VIA3, t.x, y, VIA)
        rect(METAL3, t.x - 0.1, far_end(t.trunk, min) - 0.145, t.x + 0.1, t.reach + 0.145)
    for t in below:
        y = trunk_y[t.trunk]
        stack = ((VIA1,) if t.layer == METAL1 else ()) + (VIA2, VIA3, VIA4)
        pad_stack(stack, t.x, t.y)
        square(VIA4, t.x, y, VIA)
        rect(METAL5, t.x - 0.1, t.reach - 0.145, t.x + 0.1, far_end(t.trunk, max) + 0.145)

    # Each guard runs the whole length of its drop, through the channel too,
    # so that no drop of its own line passes beside the clock.
    for key, (terminals, metal, via) in guards.items():
        shield_y = trunk_y[key]
        for t in terminals:
            if not t.guard:
                continue
            ends = (trunk_y[t.trunk], shield_y, t.reach)
            for x in (t.x - X_PITCH, t.x + X_PITCH):
                rect(metal, x - 0.1, min(ends) - 0.36, x + 0.1, max(ends) + 0.36)
                square(via, x, shield_y, VIA)

    library = gdstk.Library("amp_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    box = cell.bounding_box()
    print(f"amp_core: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, "
          f"{len(MOS)} MOS, {len(CAPS)} capacitors, {len(span) - len(landings)} nets, lines {width_above:.0f} and "
          f"{width_below:.0f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/amp_core.gds")

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py    Fingers of the extracted core as one multi-finger device
# ------------------------------------------------------------------------------
"""Merges the MOS fingers of a Magic netlist into multi-finger devices.

Magic extracts every gate finger as its own device, so the drawn amplifier core
simulates 313 PSP instances where its schematic has 141, many of several fingers,
and the PSP evaluations set the CPU time of every converter bench. Fingers of
one model and one size whose four nets are the same (drain and source in either
order) are one transistor: they become one device with w the sum of the widths,
ng the number of fingers, and the junction areas and perimeters summed on the
net they sit on. The kit's model takes given junction areas as they are and
splits w evenly over ng fingers, as Magic drew them. Capacitors, wire
capacitances and every other line pass through unchanged.

    python3 tools/merge_fingers.py IN.spice OUT.spice
"""
import os
import re
import sys
from collections import OrderedDict

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc.netlist import logical_lines                                     # noqa: E402

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    """A netlist line that cannot be read as a device."""


def number(text):
    """A SPICE number with its scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_mos(line):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][:1].upper() == "X" or not MOS.match(tokens[5].lower()):
        return None
    params = OrderedDict()
    for token in tokens[6:]:
        if "=" not in token:
            raise MergeError(f"parameter without a value in: {line}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"device without {key}: {line}")
    if "m" in params and number(params["m"]) != 1:
        raise MergeError(f"multiplied device, not a finger: {line}")
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], params


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, fingers, devices)."""
    out, groups = [], OrderedDict()
    fingers = 0
    for group in logical_lines(text.splitlines()):
        line = " ".join([group[0]] + [part[1:].strip() for part in group[1:]])
        device = read_mos(line)
        if device is None:
            out.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, params = device
        one, two = sorted((d, s))
        rest = tuple((k, v) for k, v in params.items() if k not in JUNCTION + ("w", "ng", "m"))
        key = (model, one, g, two, b, number(params["w"]) / int(number(params.get("ng", "1"))), rest)
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "a1": 0.0, "a2": 0.0, "p1": 0.0, "p2": 0.0}
            out.append(key)
        group = groups[key]
        group["w"] += number(params["w"])
        group["ng"] += int(number(params.get("ng", "1")))
        area = {k: number(params[k]) if k in params else 0.0 for k in JUNCTION}
        # drain-side area goes to the first net when the drain is that net
        at_one = ("ad", "pd") if d == one else ("as", "ps")
        at_two = ("as", "ps") if d == one else ("ad", "pd")
        group["a1"] += area[at_one[0]]
        group["p1"] += area[at_one[1]]
        group["a2"] += area[at_two[0]]
        group["p2"] += area[at_two[1]]

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, one, g, two, b, _, rest = item
        group = groups[item]
        lines.append(" ".join([group["name"], one, g, two, b, model, f"w={group['w']:.6g}", f"ng={group['ng']}",
                               f"ad={group['a1']:.6g}", f"pd={group['p1']:.6g}", f"as={group['a2']:.6g}",
                               f"ps={group['p2']:.6g}"] + [f"{k}={v}" for k, v in rest]))
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 2
    if fingers == 0:
        print(f"merge_fingers: error: no MOS device in {argv[0]}", file=sys.stderr)
        return 2
    with open(argv[1], "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {fingers} fingers as {devices} devices in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

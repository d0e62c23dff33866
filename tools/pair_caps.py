#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pair_caps.py    Coupling asymmetry of the core's differential pairs
# ------------------------------------------------------------------------------
"""Reads the extracted amplifier core and compares, for every differential pair,
the coupling of its p net to each other net with that of its n net to the
mirror of that net. Usage: pair_caps.py NETLIST [--cell amp_core] [--show fF]
[--limit fF] [--clocks]. With --limit, the exit status is 1 when a summing node
misses it. With --clocks, it also prints each clock's coupling into the CM
control nodes and the CMFB switched nodes."""
import argparse
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc.netlist import logical_lines                                     # noqa: E402

PAIRS = [("inp", "inn"), ("sp2", "sn2"), ("vop", "von"), ("vxp", "vxn"),
         ("xa1_d1", "xa1_d2"), ("xa1_e1", "xa1_e2"), ("xa2_d1", "xa2_d2")]
SUMMING = ("inp", "sp2")
CMFB_SIDE = re.compile(r"^(xcm\d+_r\d+)([pn])$")
CLOCKS = ("rst", "rst_b", "clk_a", "clk_b")
CMFB_CLOCK = re.compile(r"^xcm\d+_clk_[ab]_b$")
CONTROL = ("cmc1", "cmc2", "vrep")
CMFB_SWITCHED = re.compile(r"^xcm\d+_r[12][pnc]$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?f?$", re.I)
SCALE = {None: 1e15, "meg": 1e21, "k": 1e18, "m": 1e12, "u": 1e9, "n": 1e6, "p": 1e3, "f": 1.0}


class CapsError(Exception):
    pass


def femtofarads(text):
    match = NUMBER.match(text)
    if not match:
        raise CapsError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def mirror(net):
    for p, n in PAIRS:
        if net == p:
            return n
        if net == n:
            return p
    match = CMFB_SIDE.match(net)
    if match:
        return match.group(1) + {"p": "n", "n": "p"}[match.group(2)]
    return net


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_couplings(path, cell="amp_core"):
    """Sums the capacitors of one subcircuit by net pair, in fF."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise CapsError(f"cannot read {path}: {error.strerror}")

    couplings, inside, found, closed = defaultdict(float), False, False, False
    number = 0
    for group in logical_lines(raw):
        start, number = number + 1, number + len(group)
        fields = " ".join([group[0]] + [part[1:] for part in group[1:]]).split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, found = True, True
        elif word == ".ends" and inside:
            inside, closed = False, True
        elif inside and word.startswith("c"):
            if len(fields) < 4:
                raise CapsError(f"{path}:{start}: capacitor with too few fields")
            a, b = fields[1], fields[2]
            value = femtofarads(fields[3])
            if a != b:
                couplings[frozenset((a, b))] += value
    if not found:
        raise CapsError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise CapsError(f"{path}: subcircuit {cell} has no .ends")
    if not couplings:
        raise CapsError(f"{path}: no capacitors in {cell}")
    return dict(couplings)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def pairs_in(couplings):
    nets = set().union(*couplings)
    pairs = [(p, n) for p, n in PAIRS if p in nets or n in nets]
    sides = sorted(net for net in nets if CMFB_SIDE.match(net) and net.endswith("p"))
    pairs += [(net, mirror(net)) for net in sides]
    return pairs


def compare(couplings):
    """Rows (p, n, other, c_p, c_n) with c_p to other and c_n to its mirror."""
    nets = set().union(*couplings)
    rows = []
    for p, n in pairs_in(couplings):
        for p_net, n_net in ((p, n), (n, p)):
            if p_net not in nets:
                raise CapsError(f"net {p_net} has no capacitance, but its pair {n_net} has")
        for other in sorted(nets - {p, n}):
            c_p = couplings.get(frozenset((p, other)), 0.0)
            c_n = couplings.get(frozenset((n, mirror(other))), 0.0)
            rows.append((p, n, other, c_p, c_n))
    return rows


def worst(rows, firsts=SUMMING):
    """The row of largest |c_p - c_n| among pairs whose p net is in firsts."""
    chosen = [row for row in rows if row[0] in firsts]
    if not chosen:
        raise CapsError("no summing-node pair in the netlist")
    return max(chosen, key=lambda row: abs(row[3] - row[4]))


# ------------------------------------------------------------------------------
# Clock coupling
# ------------------------------------------------------------------------------

def clock_nets(couplings):
    """Clock nets and the nodes they must stay off, each in reading order."""
    nets = set().union(*couplings)
    clocks = [net for net in CLOCKS if net in nets] + sorted(net for net in nets if CMFB_CLOCK.match(net))
    nodes = [net for net in CONTROL if net in nets] + sorted(net for net in nets if CMFB_SWITCHED.match(net))
    if not clocks:
        raise CapsError("no clock net in the netlist")
    if not nodes:
        raise CapsError("no CM control node in the netlist")
    return clocks, nodes


def clock_couplings(couplings):
    """Rows (node, clock, fF) for every clock and node, zero where none couples."""
    clocks, nodes = clock_nets(couplings)
    return [(node, clock, couplings.get(frozenset((node, clock)), 0.0)) for node in nodes for clock in clocks]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def print_clocks(couplings):
    clocks, nodes = clock_nets(couplings)
    rows = clock_couplings(couplings)
    value = {(node, clock): c for node, clock, c in rows}
    print(f"| {'node':<10} | " + " | ".join(f"{clock:>12}" for clock in clocks) + " |")
    print(f"|{'-' * 12}|" + "|".join("-" * 14 for _ in clocks) + "|")
    for node in nodes:
        print(f"| {node:<10} | " + " | ".join(f"{value[node, clock]:>12.3f}" for clock in clocks) + " |")
    node, clock, c = max(rows, key=lambda row: row[2])
    print(f"worst_clock_fF = {c:.3f} ({clock}-{node})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling asymmetry of the core's differential pairs")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="amp_core")
    parser.add_argument("--show", type=float, default=0.1, help="print differences from this size, fF")
    parser.add_argument("--limit", type=float, help="fail when a summing node differs by more, fF")
    parser.add_argument("--clocks", action="store_true",
                        help="also print each clock's coupling into the CM control and CMFB switched nodes")
    args = parser.parse_args(argv)
    try:
        couplings = read_couplings(args.netlist, args.cell)
        rows = compare(couplings)
        summing = worst(rows)
        if args.clocks:
            clock_nets(couplings)
    except CapsError as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 2

    print(f"| {'p':<10} | {'n':<10} | {'other (p side)':<16} | {'p, fF':>8} | {'n, fF':>8} | {'p - n, fF':>9} |")
    print(f"|{'-' * 12}|{'-' * 12}|{'-' * 18}|{'-' * 10}|{'-' * 10}|{'-' * 11}|")
    for p, n, other, c_p, c_n in sorted(rows, key=lambda row: (row[0], -abs(row[3] - row[4]))):
        if abs(c_p - c_n) >= args.show:
            print(f"| {p:<10} | {n:<10} | {other:<16} | {c_p:>8.3f} | {c_n:>8.3f} | {c_p - c_n:>+9.3f} |")
    for p, n in pairs_in(couplings):
        total_p = sum(value for key, value in couplings.items() if p in key)
        total_n = sum(value for key, value in couplings.items() if n in key)
        print(f"total {p} {total_p:.2f} fF, {n} {total_n:.2f} fF")
    p, n, other, c_p, c_n = summing
    print(f"worst_summing_fF = {c_p - c_n:+.3f} ({p}-{other} {c_p:.3f}, {n}-{mirror(other)} {c_n:.3f})")
    if args.clocks:
        print()
        print_clocks(couplings)
    if args.limit is not None and abs(c_p - c_n) > args.limit:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Capacitance from clk to the TSPC cell's dynamic nodes, read from its extracted netlist."""

import os
import re
import sys
from pathlib import Path

from clamod.netlist import read_subcircuits
from clamod.runs import BenchError

CELL = "div23_tspc"
CLOCK = "clk"
DYNAMIC = ("lp1_x", "qp1", "ln1_x", "qn1", "lp2_x", "mod_out", "ln2_x", "qn2")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnuma]?)f?", text.lower())
    if match is None:
        raise BenchError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def coupling(netlist, cell=CELL, clock=CLOCK, nodes=None):
    """{node: farads between clock and node} summed over the cell's capacitors."""
    nodes = DYNAMIC if nodes is None else nodes
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    subcircuits = read_subcircuits([netlist])
    if cell not in subcircuits:
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    _, body = subcircuits[cell]
    nets = set()
    total = {node: 0.0 for node in nodes}
    for line in body:
        fields = line.split()
        nets.update(fields[1:3])
        if not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise BenchError(f"capacitor line {line!r} has no value")
        pair = set(fields[1:3])
        for node in nodes:
            if pair == {clock, node}:
                total[node] += farads(fields[3])

    # a renamed net would otherwise read as no coupling at all
    absent = [net for net in (clock, *nodes) if net not in nets]
    if absent:
        raise BenchError(f"{cell} in {netlist} has no net {', '.join(absent)}")
    return total


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not netlist:
        print("coupling: give the extracted netlist (SIGNOFF_NETLIST or an argument)", file=sys.stderr)
        return 2
    try:
        total = coupling(Path(netlist))
    except BenchError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for node, value in total.items():
        print(f"clk_{node}_fF = {value * 1e15:.4g}")
    worst = max(total, key=total.get)
    print(f"# most coupled to clk: {worst}")
    print(f"clk_dynamic_max_fF = {total[worst] * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

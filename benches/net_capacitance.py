#!/usr/bin/env python3
# Wiring capacitance of one net

import argparse
import math
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


class CapacitanceError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise CapacitanceError(f"capacitor value is garbled: {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise CapacitanceError(f"capacitor value is not a positive number: {text!r}")
    return value


def cards(text):
    """Lines of a netlist with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CapacitanceError("netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def by_neighbour(text, net, cell=None):
    """Capacitance in farads from net to each other net, summed over the C elements of one cell."""
    inside = cell is None
    seen_cell = seen_net = False
    totals = {}
    for line in cards(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            inside = cell is None or fields[1] == cell
            seen_cell |= inside
            seen_net |= inside and net in fields[2:]
            continue
        if keyword == ".ends":
            inside = cell is None
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) < 4 or "=" in fields[3]:
            raise CapacitanceError(f"capacitor line is garbled: {line!r}")
        one, two, value = fields[1], fields[2], farads(fields[3])
        seen_net |= net in (one, two)
        if one == two or net not in (one, two):
            continue
        other = two if one == net else one
        totals[other] = totals.get(other, 0.0) + value
    if cell is not None and not seen_cell:
        raise CapacitanceError(f"no subcircuit {cell} in the netlist")
    if not seen_net:
        raise CapacitanceError(f"net {net} is neither a port nor on any capacitor")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the extracted capacitors on one net.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("net")
    parser.add_argument("--cell", help="subcircuit to read (default: every line of the file)")
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
        totals = by_neighbour(text, args.net, args.cell)
    except (OSError, UnicodeDecodeError, CapacitanceError) as problem:
        print(f"net_capacitance: {problem}", file=sys.stderr)
        return 1

    print(f"net_capacitance: {args.net} in {args.netlist}")
    for other, value in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"  {other:24s} {value * 1e15:8.2f} fF")
    print(f"  {'total':24s} {sum(totals.values()) * 1e15:8.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

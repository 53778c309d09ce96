#!/usr/bin/env python3
# Macro wiring on the schematic

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "lna_macro"
HOOK = "macro_wiring"
SCHEMATICS = {"lna_macro": ROOT / "ip" / "lna_macro.spice",
              "lna_core": ROOT / "ip" / "lna_core.spice",
              "lna_bias": ROOT / "ip" / "lna_bias.spice",
              "lna_sf": ROOT / "ip" / "lna_sf.spice"}

SUBCKT = r"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*"


class WiringError(Exception):
    pass


# Netlist reading

def subcircuit(text, name):
    matches = re.findall(SUBCKT.format(name=re.escape(name)), text)
    if len(matches) != 1:
        raise WiringError(f"{len(matches)} definitions of subcircuit {name}, not one")
    return matches[0]


def statements(body):
    """Lines of a subcircuit with comments dropped and continuations joined."""
    lines = []
    for line in body.splitlines():
        text = line.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def positional(fields):
    """Fields ahead of the first name=value."""
    for index, field in enumerate(fields):
        if "=" in field:
            return fields[:index]
    return fields


def ports(body):
    return positional(statements(body)[0].split())[2:]


def instances(body):
    """Subcircuit instances as (name, nets, cell)."""
    found = []
    for line in statements(body)[1:-1]:
        fields = positional(line.split())
        if fields[0][0].lower() == "x":
            found.append((fields[0], fields[1:-1], fields[-1]))
    return found


def nets(body):
    """Ports and every node of the subcircuit's elements."""
    found = set(ports(body))
    for line in statements(body)[1:-1]:
        fields = positional(line.split())
        kind = fields[0][0].lower()
        if kind == "x":
            found.update(fields[1:-1])
        elif kind in "rclvi":
            found.update(fields[1:3])
        elif kind == "m":
            found.update(fields[1:5])
    return found


def capacitors(body):
    """Capacitors of an extracted subcircuit as (net, net, farads)."""
    found = []
    for line in statements(body)[1:-1]:
        fields = line.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise WiringError(f"extracted capacitor line is garbled: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise WiringError(f"extracted capacitor value is garbled: {line!r}") from None
        if not (math.isfinite(value) and value >= 0):
            raise WiringError(f"extracted capacitor value is not a positive number: {line!r}")
        found.append((fields[1], fields[2], value))
    return found


# Hierarchy of the schematic

class Hierarchy:
    """The top cell's nets, and each leaf instance with its inner nets and port map."""

    def __init__(self, texts, top=TOP):
        self.top = top
        self.bodies = {name: subcircuit(text, name) for name, text in texts.items()}
        if top not in self.bodies:
            raise WiringError(f"no schematic of the top cell {top}")
        self.top_nets = nets(self.bodies[top])
        self.leaves = {}
        for name, connected, cell in instances(self.bodies[top]):
            if cell not in self.bodies:
                continue
            leaf_ports = ports(self.bodies[cell])
            if len(leaf_ports) != len(connected):
                raise WiringError(f"{name} connects {len(connected)} nets to the {len(leaf_ports)} ports of {cell}")
            self.leaves[name.lower()] = {"cell": cell, "ports": dict(zip(leaf_ports, connected)),
                                         "inner": nets(self.bodies[cell]) - set(leaf_ports)}

    def locate(self, net):
        """Level and local name of a flat net: ('top', net), (instance, inner net) or None."""
        if net in self.top_nets:
            return ("top", net)
        for name, leaf in self.leaves.items():
            prefix = name + "_"
            if net.lower().startswith(prefix) and net[len(prefix):] in leaf["inner"]:
                return (name, net[len(prefix):])
        return None

    def place(self, first, second):
        """Level and the two local nets of a flat capacitor, or None where no level holds both."""
        one, two = self.locate(first), self.locate(second)
        if one is None or two is None:
            return None
        if one[0] == two[0]:
            return one[0], one[1], two[1]
        if "top" not in (one[0], two[0]):
            return None

        # Name the top net by the leaf port that it reaches
        level = two[0] if one[0] == "top" else one[0]
        local = []
        for item in (one, two):
            if item[0] == level:
                local.append(item[1])
                continue
            port = next((port for port, net in self.leaves[level]["ports"].items() if net == item[1]), None)
            if port is None:
                return None
            local.append(port)
        return level, local[0], local[1]


def map_flat(hierarchy, flat_text):
    """Capacitors of the flat extraction placed on the schematic's levels.

    Returns the capacitors of each level, the capacitance placed and the capacitance
    left out (a net the schematic does not name, or two leaves' inner nets).
    """
    placed = {}
    carried = left_out = 0.0
    for first, second, value in capacitors(subcircuit(flat_text, hierarchy.top)):
        where = hierarchy.place(first, second)
        if where is None:
            left_out += value
            continue
        level, net_one, net_two = where
        placed.setdefault(level, []).append((net_one, net_two, value))
        carried += value
    return placed, carried, left_out


def with_capacitors(body, name, added):
    lines = body.splitlines()
    cards = [f"cwire_{index} {one} {two} {value!r}" for index, (one, two, value) in enumerate(added)]
    return "\n".join(lines[:-1] + [f"* Wiring of {name}, read from the extracted macro"] + cards + lines[-1:])


def wired_schematic(hierarchy, flat_text):
    """Every subcircuit of the schematic with the flat extraction's capacitors on its own nets."""
    placed, carried, left_out = map_flat(hierarchy, flat_text)
    parts = []
    for name, body in hierarchy.bodies.items():
        level = "top" if name == hierarchy.top else next(
            (instance for instance, leaf in hierarchy.leaves.items() if leaf["cell"] == name), None)
        parts.append(with_capacitors(body, name, placed.get(level, [])))
    return "\n\n".join(parts) + "\n", carried, left_out


# Pin wiring for a leaf's own configuration

def pin_wiring(hierarchy, flat_text, leaf_text, leaf):
    """Capacitors between the top cell's ports, less the part that the leaf's own extraction holds.

    A plain deck reaches only the macro's ports, so capacitance on inner nets of the
    top cell is left out and returned with the rest.
    """
    instance = next((name for name, item in hierarchy.leaves.items() if item["cell"] == leaf), None)
    if instance is None:
        raise WiringError(f"the top cell {hierarchy.top} holds no {leaf}")
    top_ports = set(ports(hierarchy.bodies[hierarchy.top]))
    placed, _, left_out = map_flat(hierarchy, flat_text)
    totals = {}
    for one, two, value in placed.get("top", []):
        if one in top_ports and two in top_ports:
            key = tuple(sorted((one, two)))
            totals[key] = totals.get(key, 0.0) + value
        else:
            left_out += value
    for level, items in placed.items():
        if level != "top":
            left_out += sum(value for _, _, value in items)

    # Take off the leaf's own share of the port nets
    port_map = hierarchy.leaves[instance]["ports"]
    for one, two, value in capacitors(subcircuit(leaf_text, leaf)):
        if one in port_map and two in port_map:
            key = tuple(sorted((port_map[one], port_map[two])))
            if key in totals:
                totals[key] = max(0.0, totals[key] - value)
    return totals, left_out


def hook_text(totals, top_ports, leaf, source):
    lines = [f"* Macro wiring for the configuration of {leaf}",
             f"* Generated by benches/wiring.py from {source}; do not edit.", "",
             f".subckt {HOOK} {' '.join(top_ports)}"]
    for index, ((one, two), value) in enumerate(sorted(totals.items())):
        if value > 0:
            lines.append(f"cwire_{index} {one} {two} {value!r}")
    lines.append(f".ends {HOOK}")
    return "\n".join(lines) + "\n"


def read(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise WiringError(f"{what} {path} is missing or empty")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the macro's pin wiring for a leaf configuration")
    parser.add_argument("leaf", help="the drawn leaf of the configuration (lna_core, lna_bias, lna_sf)")
    parser.add_argument("macro", help="flat extraction of lna_macro")
    parser.add_argument("extracted", help="extraction of the leaf alone")
    parser.add_argument("output", help="file to write, holding the subcircuit macro_wiring")
    args = parser.parse_args(argv)
    try:
        texts = {name: read(path, f"the schematic of {name}") for name, path in SCHEMATICS.items()}
        hierarchy = Hierarchy(texts, TOP)
        totals, left_out = pin_wiring(hierarchy, read(args.macro, "the macro's extraction"),
                                      read(args.extracted, f"the extraction of {args.leaf}"), args.leaf)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(hook_text(totals, ports(hierarchy.bodies[TOP]), args.leaf, Path(args.macro).name))
    carried = sum(totals.values())
    print(f"wiring: {args.leaf}: {carried * 1e15:.1f} fF between the macro's ports, "
          f"{left_out * 1e15:.1f} fF on inner nets left out, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Current density of the drawn paths

import argparse
import math
import re
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path as FilePath

sys.path.insert(0, str(FilePath(__file__).resolve().parent))

from layout_current import (Across, Cell, Fingers, Gates, Heads, Label, LayoutError,  # noqa: E402
                            describe, potential_of, solve)

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BENCH = "branch_currents"

# Average DC limits at Tj = 90 C, DCCURRENTDENSITY of each layer in the kit's technology LEF
CUT_LIMIT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}  # mA a cut
WIDTH_LIMIT = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17}  # mA/um
LAYER_NAMES = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}

# Tolerance of a figure that sits exactly at its limit
EXACT = 1e-9


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Path:
    cell: str
    net: object
    current: str
    source: object
    sink: object
    feeds: tuple = ()
    pitch: float = 0.0


@dataclass(frozen=True)
class Sense:
    name: str
    cell: str
    net: object
    start: object
    end: object


# Inner nets, found from the fingers that join them to a labelled net
REP_D = Across("rep_d", "vg1", gate="vg2")
REP_S = Across("rep_s", REP_D, gate="vg1")
SRC_VG1 = Across("src_vg1", "vg1", kind="pfet")

# Every drawn path above 0.29 mA, the smallest limit a cut has
PATHS = [
    # Core, M1 and M2 at the core current
    Path("lna_core", "s1", "core_ma", Fingers(gate="g1"), Label("s1")),
    Path("lna_core", "d1", "core_ma", Label("d1"), Fingers(gate="g1")),
    Path("lna_core", "s2", "core_ma", Label("s2"), Fingers(gate="vg2")),
    Path("lna_core", "d2", "core_ma", Label("d2"), Fingers(gate="vg2")),

    # Replica stack, its source bank and its ground
    Path("lna_core", "vg1", "replica_ma", Label("vg1"), Fingers(gate="vg2")),
    Path("lna_core", REP_D, "replica_ma", Fingers(gate="vg2"), Fingers(gate="vg1")),
    Path("lna_core", REP_S, "replica_ma", Fingers(gate="vg1"), Heads()),
    Path("lna_core", "vss_in", "replica_ma", Heads(), Label("vss_in")),

    # Bias supply, the vg1 branch and the bias ground
    Path("lna_bias", "vdd", "bias_supply_ma", Label("vdd"), Fingers("pfet")),
    Path("lna_bias", "vg1", "vg1_ma", Fingers("pfet"), Label("vg1")),
    Path("lna_bias", SRC_VG1, "vg1_ma", Fingers("pfet", other="vdd"), Fingers("pfet", other="vg1")),
    Path("lna_bias", "vss", "bias_vss_ma", Fingers("nfet"), Label("vss")),

    # Follower and its sink
    Path("lna_sf", "vdd", "follower_ma", Label("vdd"), Fingers(gate="d2")),
    Path("lna_sf", "out", "follower_ma", Fingers(gate="d2"), Fingers(gate="vsf")),
    Path("lna_sf", "vss", "sink_ma", Fingers(gate="vsf"), Label("vss")),
]

# Sensed references, each on the flow of its path
SENSES = [
    Sense("vg1, the core's port to M1B's gates", "lna_core", "vg1", Label("vg1"), Gates()),
    Sense("replica ground, the source bank to the core's vss_in port", "lna_core", "vss_in", Heads(), Label("vss_in")),
]

# Macro wiring between the blocks and to its pins, on a coarser grid for its size
# The vss and vss_in pins are held at ground. The vdd_core wire is charged with the whole core
# current through Rd, an upper bound, because Ld joins outside the macro.
MACRO_PATHS = [
    Path("lna_macro", "vdd", "follower_ma", Fingers(gate="d2"), Label("vdd"),
         feeds=((Fingers("pfet"), "bias_supply_ma"),), pitch=0.1),
    Path("lna_macro", "vdd_core", "core_ma", Heads(), Label("vdd_core"), pitch=0.1),
    Path("lna_macro", "vss", "sink_ma", Fingers(gate="vsf"), Label("vss"),
         feeds=((Fingers("nfet", gate="iref"), "bias_vss_ma"),), pitch=0.1),
    Path("lna_macro", "vss_in", "replica_ma", Heads(), Label("vss_in"), pitch=0.1),
    Path("lna_macro", "vg1", "vg1_ma", Fingers("pfet"), Fingers(gate="vg2"), pitch=0.1),
    Path("lna_macro", "s1", "core_ma", Fingers(gate="g1"), Label("s1"), pitch=0.1),
    Path("lna_macro", "d1", "core_ma", Label("d1"), Fingers(gate="g1"), pitch=0.1),
    Path("lna_macro", "s2", "core_ma", Label("s2"), Fingers(gate="vg2"), pitch=0.1),
    Path("lna_macro", "d2", "core_ma", Label("d2"), Fingers(gate="vg2"), pitch=0.1),
]

MACRO_SENSES = [
    Sense("vg1, Rg's tap to M1B's gates", "lna_macro", "vg1", Heads(), Gates()),
    Sense("replica ground, the source bank to Ls's ground end", "lna_macro", "vss_in", Heads(), Label("vss_in")),
]


# Branch currents from the simulation

LINE = re.compile(r"^\s*(\w+_ma)\s*=\s*(.*?)\s*$")
CONDITIONS = re.compile(r"^\s*branch currents read at (\S+) V and (\S+) C\s*$")


def read_log(text, where):
    values = {}
    conditions = None
    for number, line in enumerate(text.splitlines(), start=1):
        found = CONDITIONS.match(line)
        if found:
            conditions = (found[1], found[2])
            continue
        found = LINE.match(line)
        if not found:
            continue
        name, value = found[1], found[2]
        try:
            current = float(value)
        except ValueError:
            raise CheckError(f"{where} line {number}: {name} reads {value!r}, not a number") from None
        if not math.isfinite(current) or current <= 0:
            raise CheckError(f"{where} line {number}: {name} reads {value}, not a positive current")
        if name in values:
            raise CheckError(f"{where} line {number}: {name} is printed a second time")
        values[name] = current
    if conditions is None:
        raise CheckError(f"{where}: no line gives the supply and temperature of the reading")
    return values, conditions


def log_path(folder, corner):
    return FilePath(folder) / corner / "spec" / BENCH / corner / "run.log"


def read_currents(folder, corners=CORNERS):
    readings = {}
    for corner in corners:
        path = log_path(folder, corner)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise CheckError(f"{path}: {error.strerror or error}") from None
        readings[corner] = read_log(text, str(path))
    return readings


def worst_currents(readings, names):
    """Largest value of each current over the corners, and its corner."""
    worst = {}
    for name in names:
        best = None
        for corner, (values, conditions) in readings.items():
            if name not in values:
                raise CheckError(f"{corner}: no current {name}")
            if best is None or values[name] > best[0]:
                best = (values[name], corner)
        worst[name] = best
    return worst


# Comparison with the limits

def via_arrays(flow):
    """Cuts grouped by the two shapes they join, with their summed current."""
    arrays = {}
    for cut, current, lower, upper, centre in flow.cuts:
        entry = arrays.setdefault((cut, lower, upper), [0, 0.0, centre])
        entry[0] += 1
        entry[1] += current
    return [(cut, count, abs(current), centre) for (cut, lower, upper), (count, current, centre) in arrays.items()]


def judge(flow, dbu):
    """Every via array and metal piece with its use of the limit, worst first."""
    items = []
    for cut, count, current, centre in via_arrays(flow):
        if cut not in CUT_LIMIT:
            continue
        capacity = count * CUT_LIMIT[cut]
        plural = "cut" if count == 1 else "cuts"
        items.append((current / capacity, cut, f"{count} {plural}", current, capacity,
                      (centre.x * dbu, centre.y * dbu)))
    for layer, piece, axis, current, box, shape in flow.pieces:
        if layer not in WIDTH_LIMIT:
            continue
        width = (box.height() if axis == 1 else box.width()) * dbu
        capacity = width * WIDTH_LIMIT[layer]
        centre = box.center()
        items.append((current / capacity, LAYER_NAMES[layer], f"{width:.3f} um", current, capacity,
                      (centre.x * dbu, centre.y * dbu)))
    items.sort(key=lambda item: -item[0])
    return items


def check_path(cell, path, current, corner, pitch, out):
    net = cell.net(path.net)
    feeds = [(path.source, current)] + list(path.feeds)
    flow = solve(cell, net, feeds, path.sink, pitch)
    items = judge(flow, cell.dbu)
    failures = [item for item in items if item[0] > 1 + EXACT]
    out(f"{path.cell} {describe(path.net)}: {current:.4f} mA ({path.current} at {corner}), "
        f"{describe(path.source)} to {describe(path.sink)}, {len(items)} items, {flow.grid.count} grid nodes")

    # Print the worst of each layer, then every failure
    shown = set()
    for use, layer, size, amount, capacity, (x, y) in items:
        if layer in shown:
            continue
        shown.add(layer)
        verdict = "FAIL" if use > 1 + EXACT else "ok"
        out(f"  worst {layer:5s} {size:>10s} {amount:8.4f} mA of {capacity:8.4f} mA {100 * use:6.1f}% "
            f"at ({x:.3f}, {y:.3f}) {verdict}")
    for use, layer, size, amount, capacity, (x, y) in failures:
        out(f"  over the limit: {path.cell} {describe(path.net)} {layer} {size}, {amount:.4f} mA of "
            f"{capacity:.4f} mA ({100 * use:.1f}%) at ({x:.3f}, {y:.3f})")
    return flow, net, not failures


def run(layout_folder, currents_folder, paths=PATHS, senses=SENSES, pitch=0.05, out=print, corners=CORNERS):
    out("current density: average DC limits at Tj = 90 C from the kit's technology LEF")
    out("current density: li1 and licon are not checked, because the kit gives no limit for them")
    readings = read_currents(currents_folder, corners)
    for corner, (values, (vdd, temp)) in readings.items():
        out(f"currents at {corner}: read at {vdd} V and {temp} C")
    worst = worst_currents(readings, sorted({path.current for path in paths} |
                                            {name for path in paths for end, name in path.feeds}))
    for name, (value, corner) in worst.items():
        out(f"worst {name} = {value:.4f} mA at {corner}")

    # Solve every path, then the sensed references on the same flows
    passed = True
    cells = {}
    flows = {}
    for path in paths:
        try:
            if path.cell not in cells:
                cells[path.cell] = Cell(FilePath(layout_folder) / f"{path.cell}.gds", path.cell)
            cell = cells[path.cell]
            current, corner = worst[path.current]
            feeds = tuple((end, worst[name][0]) for end, name in path.feeds)
            path_now = Path(path.cell, path.net, path.current, path.source, path.sink, feeds)
            flow, net, ok = check_path(cell, path_now, current, corner, path.pitch or pitch, out)
            flows[(path.cell, path.net)] = (flow, net)
            passed &= ok
        except LayoutError as error:
            out(f"{path.cell} {describe(path.net)}: cannot check: {error}")
            passed = False
    for sense in senses:
        key = (sense.cell, sense.net)
        if key not in flows:
            out(f"IR drop of {sense.name}: no solved path {sense.cell} {describe(sense.net)}")
            passed = False
            continue
        flow, net = flows[key]
        try:
            start = potential_of(cells[sense.cell], net, flow, sense.start)
            end = potential_of(cells[sense.cell], net, flow, sense.end)
        except LayoutError as error:
            out(f"IR drop of {sense.name}: cannot read: {error}")
            passed = False
            continue
        drop = start[0] - end[0]
        spread = max(abs(start[2] - end[1]), abs(start[1] - end[2]))
        out(f"IR drop of {sense.name}: {round(1e3 * drop, 3) + 0.0:.3f} mV mean, {1e3 * spread:.3f} mV at most "
            f"({describe(sense.start)} to {describe(sense.end)})")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Current density of the drawn paths against the kit's limits")
    parser.add_argument("currents", help="folder of the branch_currents runs, one subfolder a corner")
    parser.add_argument("--layout", default="build/layout", help="folder of the GDS files")
    parser.add_argument("--pitch", type=float, default=0.05, help="grid pitch in um")
    options = parser.parse_args(argv)
    paths = PATHS + MACRO_PATHS
    senses = SENSES + MACRO_SENSES
    try:
        passed = run(options.layout, options.currents, paths=paths, senses=senses, pitch=options.pitch)
    except CheckError as error:
        print(f"current density: {error}")
        passed = False
    except Exception:
        # Any crash is a failure of the check, never a pass
        traceback.print_exc(file=sys.stdout)
        passed = False
    print(f"current density: {'pass' if passed else 'fail'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

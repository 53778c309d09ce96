#!/usr/bin/env python3
# Antenna check report

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Exit codes
CLEAN = 0
VIOLATIONS = 1
UNREAD = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECORD = [
    ("cell", re.compile(r"^Cell: (\S+)$")),
    ("plane", re.compile(r"^Antenna violation detected at plane (\w+)( contact)?$")),
    ("ratio", re.compile(rf"^Effective antenna ratio ({NUMBER}) > limit ({NUMBER})$")),
    ("gate", re.compile(r"^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")),
    ("antenna", re.compile(r"^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")),
]
START = "Running antenna checks."
FINISH = "antennacheck finished."
PROGRESS = re.compile(r"^\s+\d+ gates analyzed\.$")
EXTRACTION_WARNINGS = re.compile(r"^(\S+): (\d+) warnings?$")
WARNING_TOTAL = re.compile(r"^Total of \d+ warnings?\.$")

# Cells whose extraction warnings are expected
# Magic cannot find the boundary of the kit's diode read back from GDS and warns once for
# each diode cell. A diode has no gate, so the check loses nothing by it.
WARNING_CELLS = ("sky130_fd_pr__diode_",)

DEVICES = re.compile(r"^antenna: (\d+) device records extracted$")
UNITS = re.compile(rf"^antenna: units ({NUMBER}) um$")
FEEDBACK = re.compile(r"^antenna: feedback areas (\d+)$")


class AntennaError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    instance: str
    plane: str
    contact: bool
    ratio: float
    limit: float
    gate: tuple
    antenna: tuple

    def describe(self, units):
        x = (self.gate[0] + self.gate[2]) / 2 * units
        y = (self.gate[1] + self.gate[3]) / 2 * units
        where = f"{self.plane} contact" if self.contact else self.plane
        return (f"{where} ratio {self.ratio:.1f} against {self.limit:g}, "
                f"gate at ({x:.2f}, {y:.2f}) um in {self.instance}")


def read_records(text, where, first=1):
    """Violations from Magic's error stream, which must hold nothing but whole debug records."""
    violations = []
    lines = text.splitlines()
    fields = {}
    for number, line in enumerate(lines, start=first):
        key, pattern = RECORD[len(fields)]
        match = pattern.match(line.strip())
        if not match:
            raise AntennaError(f"{where} line {number} cannot be read: {line!r}")
        fields[key] = match
        if len(fields) < len(RECORD):
            continue
        ratio, limit = float(fields["ratio"][1]), float(fields["ratio"][2])
        if not (math.isfinite(ratio) and math.isfinite(limit)) or limit <= 0:
            raise AntennaError(f"{where} line {number - 2} gives a ratio of {ratio} against {limit}")
        violations.append(Violation(
            instance=fields["cell"][1], plane=fields["plane"][1], contact=bool(fields["plane"][2]),
            ratio=ratio, limit=limit,
            gate=tuple(int(value) for value in fields["gate"].groups()),
            antenna=tuple(int(value) for value in fields["antenna"].groups())))
        fields = {}
    if fields:
        raise AntennaError(f"{where} ends inside a violation record, after {RECORD[len(fields) - 1][0]}")
    return violations


def check_records(text, cell, where):
    """Records after the marker of the error stream and their first line, with only the warning total before."""
    lines = text.splitlines(keepends=True)
    marker = f"antenna: records of {cell}"
    found = [number for number, line in enumerate(lines) if line.strip() == marker]
    if len(found) != 1:
        raise AntennaError(f"{where} holds {len(found)} lines '{marker}', not one")
    for number, line in enumerate(lines[:found[0]], start=1):
        if not WARNING_TOTAL.match(line.strip()):
            raise AntennaError(f"{where} line {number} cannot be read: {line.rstrip()!r}")
    return "".join(lines[found[0] + 1:]), found[0] + 2


def read_log(text, cell, where):
    """Scale and feedback count from Magic's output, which must show a whole check of the cell."""
    raw = text.splitlines()
    lines = [line.strip() for line in raw]
    failed = [line for line in lines if line.startswith("antenna: failed")]
    if failed:
        raise AntennaError(f"{where}: {failed[0]}")
    if lines.count(START) != 1 or lines.count(FINISH) != 1:
        raise AntennaError(f"{where} does not show exactly one whole antenna check")
    start, finish = lines.index(START), lines.index(FINISH)
    if finish < start:
        raise AntennaError(f"{where} finishes the check before it starts")
    for line in lines[:start]:
        warned = EXTRACTION_WARNINGS.match(line)
        if warned and not warned[1].startswith(WARNING_CELLS):
            raise AntennaError(f"{where}: extraction warned in {warned[1]}")
    devices = [int(found[1]) for found in map(DEVICES.match, lines[:start]) if found]
    if len(devices) != 1 or devices[0] == 0:
        raise AntennaError(f"{where} does not show the devices of {cell} extracted")
    for number in range(start + 1, finish):
        if not PROGRESS.match(raw[number]):
            raise AntennaError(f"{where} line {number + 1} cannot be read: {lines[number]!r}")
    tail = lines[finish + 1:]
    if len(tail) < 3:
        raise AntennaError(f"{where} stops after the check")
    units, feedback, done = UNITS.match(tail[0]), FEEDBACK.match(tail[1]), tail[2]
    if not units:
        raise AntennaError(f"{where} line {finish + 2} cannot be read: {tail[0]!r}")
    if not feedback:
        raise AntennaError(f"{where} line {finish + 3} cannot be read: {tail[1]!r}")
    if done != f"antenna: {cell} checked":
        raise AntennaError(f"{where} does not say that {cell} was checked")
    scale = float(units[1])
    if not (math.isfinite(scale) and scale > 0):
        raise AntennaError(f"{where} gives units of {units[1]} um")
    return scale, int(feedback[1])


def check_cell(folder, cell):
    """Violations of one cell and its scale, from CELL.log and CELL.err in folder."""
    log, err = Path(folder) / f"{cell}.log", Path(folder) / f"{cell}.err"
    for path in (log, err):
        if not path.is_file():
            raise AntennaError(f"{path} is missing")
    scale, feedback = read_log(log.read_text(errors="replace"), cell, str(log))
    records, first = check_records(err.read_text(errors="replace"), cell, str(err))
    violations = read_records(records, str(err), first)
    if bool(violations) != bool(feedback):
        raise AntennaError(f"{cell} has {len(violations)} debug records but {feedback} feedback areas")
    return violations, scale


def run(folder, cells, out=print):
    status = CLEAN
    for cell in cells:
        try:
            violations, scale = check_cell(folder, cell)
        except (OSError, AntennaError) as error:
            out(f"antenna: {cell}: {error}")
            status = UNREAD
            continue
        if not violations:
            out(f"antenna: {cell} is clean")
            continue
        noun = "violation" if len(violations) == 1 else "violations"
        out(f"antenna: {cell} has {len(violations)} {noun}")
        for violation in violations:
            out(f"antenna: {cell}: {violation.describe(scale)}")
        status = max(status, VIOLATIONS)
    return status


def main():
    parser = argparse.ArgumentParser(description="Read the antennacheck logs of drawn cells")
    parser.add_argument("folder", help="folder with CELL.log and CELL.err of each cell")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()

    lines = []

    def out(line):
        print(line)
        lines.append(line)

    status = run(args.folder, args.cells, out)
    verdict = {CLEAN: "clean", VIOLATIONS: "violations found", UNREAD: "check incomplete"}[status]
    out(f"antenna: {verdict}")
    (Path(args.folder) / "report.txt").write_text("\n".join(lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())

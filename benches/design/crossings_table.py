#!/usr/bin/env python3
# Crossing tables

import hashlib
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

FIGURES = {"s_params": ["s21_db", "s11_db", "k_min", "delta_max"], "noise": ["nf_db"],
           "trim": ["core_current_ma", "trim_code"], "power_up": ["supply_current_ma", "settle_ns"],
           "function": ["gain_db"]}

ROW_LINE = re.compile(r"row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)")
ROW_VALUE = re.compile(r"(\S+)(?: (\S+))? \(([^)]*)\) at (.+?)(?:; (\d+) values from (\S+) to (\S+)(?:, \d+ outside)?)?")
FIGURE_LIST = re.compile(r"\w+=[^,=]+(?:, \w+=[^,=]+)*")
LAST_LINE = re.compile(r"Not a sign-off\. (.*); runs in (\S+)")


class CrossingError(Exception):
    pass


@dataclass
class RowResult:
    name: str
    status: str
    value: float = math.nan
    unit: str = ""
    limits: str = ""
    where: str = ""
    spread: tuple = ()
    fault: str = ""

    def miss(self):
        # Distance outside the limit, as printed with the row
        bars = dict((word, float(bar)) for word, bar in re.findall(r"at (least|most) (\S+?)(?:,|$)", self.limits))
        return max(bars.get("least", -math.inf) - self.value, self.value - bars.get("most", math.inf))


@dataclass
class Log:
    bench: str
    crossing: str
    command: str = ""
    exit_code: int = None
    points: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    netlists: str = ""
    run_folder: str = ""
    failures: list = field(default_factory=list)

    def values(self, name):
        return [value for figures in self.points.values() for value in figures.get(name, [])]


# Reading one log

def number(text):
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"garbled number {text!r}") from None
    if not math.isfinite(value):
        raise CrossingError(f"{text!r} is not a finite number")
    return value


def printed_values(text):
    # One run prints a number, several runs print least..greatest with their sigma
    match = re.fullmatch(r"(\S+?)\.\.(\S+?)(?:\(sigma \S+\))?", text)
    return [number(match[1]), number(match[2])] if match else [number(text)]


def read_row(line, crossing):
    match = ROW_LINE.fullmatch(line)
    name, status, detail = match[1], match[2], match[4]
    if status == "not measured":
        return RowResult(name, status, fault=detail)
    value = ROW_VALUE.fullmatch(detail)
    if not value:
        raise CrossingError(f"row {name}: garbled result {detail!r}")
    where = value[4].removeprefix(crossing).strip()
    spread = (int(value[5]), number(value[6]), number(value[7])) if value[5] else ()
    return RowResult(name, status, number(value[1]), value[2] or "", value[3], where, spread)


def read_point(log, where, summary):
    if not FIGURE_LIST.fullmatch(summary):
        log.failures.append(f"{log.bench} at {where}: {summary}")
        return
    printed = dict(pair.split("=", 1) for pair in summary.split(", "))
    for name in FIGURES.get(log.bench, []):
        if printed.get(name, "none") == "none":
            raise CrossingError(f"{log.bench} at {where}: {name} was not printed")
    figures = log.points.setdefault(where, {})
    for name, value in printed.items():
        try:
            figures.setdefault(name, []).extend(printed_values(value))
        except CrossingError as error:
            raise CrossingError(f"{log.bench} at {where}: {name}: {error}") from None


def read_log(text, bench, crossing):
    log = Log(bench, crossing)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("$ signoff sim "):
        raise CrossingError("the log does not begin with its command")
    log.command = lines[0][2:]
    ending = re.fullmatch(r"exit code (\d+)", lines[-1])
    if not ending:
        raise CrossingError("the log does not end with the exit code of its command")
    log.exit_code = int(ending[1])

    label = re.compile(rf"{re.escape(bench)} {re.escape(crossing)}((?: [\w.]+=\S+)*)( mismatch)?: (.*)")
    for line in lines[1:-1]:
        if match := label.fullmatch(line):
            read_point(log, (match[1] + (match[2] or "")).strip() or "corner", match[3])
        elif ROW_LINE.fullmatch(line):
            log.rows.append(read_row(line, crossing))
        elif match := LAST_LINE.fullmatch(line):
            log.netlists, log.run_folder = match[1], match[2]
        elif line.startswith("SIGNOFF ERROR"):
            log.failures.append(f"{bench}: {line}")

    # Check that the run is whole
    if not log.netlists and not log.failures:
        log.failures.append(f"{bench}: the log has no last line from signoff sim")
    if not log.points and not log.failures:
        log.failures.append(f"{bench}: no figure was printed")
    log.failures += [f"{bench}: row {row.name} not measured: {row.fault}" for row in log.rows if row.status == "not measured"]
    if log.exit_code and not log.failures and not any(row.status.startswith("missed") for row in log.rows):
        log.failures.append(f"{bench}: exit code {log.exit_code} with no missed row and no failed run")
    return log


def extracted_cells(logs):
    """Cells whose netlist in the runs is a Magic extraction, from each netlist's first line."""
    found = set()
    for log in logs:
        if not log.run_folder:
            continue
        for path in (ROOT / Path(log.run_folder).parent / "netlists").glob("*.spice"):
            first = path.read_text(errors="replace").split("\n", 1)[0]
            if first.endswith(", extracted by Magic"):
                found.add(first.removeprefix("* ").removesuffix(", extracted by Magic"))
    return sorted(found)


def netlist_digest(log):
    """Digest of the netlists that signoff copied for the run, or "" when there are none."""
    folder = ROOT / Path(log.run_folder).parent / "netlists"
    files = sorted(folder.glob("*.spice")) if log.run_folder else []
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:12] if files else ""


# Configuration

def configuration(path):
    """The file's own corners, and every [[spec]] row of it and of what it includes."""
    data = tomllib.loads(Path(path).read_text())
    specs = {}
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        specs |= configuration(ROOT / other)[1]

    # Rows outside a limits file are the project's own
    own = not str(path).endswith(".limits.toml")
    specs |= {entry["name"]: entry | {"own": own} for entry in data.get("spec", [])}
    return data.get("corner", []), specs


# Writing the page

def figure_range(values):
    least, greatest = min(values), max(values)
    return f"{least:.6g}" if least == greatest else f"{least:.6g} to {greatest:.6g}"


def with_unit(text, unit):
    return f"{text} {unit}".strip()


def limit_words(limits):
    both = re.fullmatch(r"at least (\S+), at most (\S+)", limits)
    return f"{both[1]} to {both[2]}" if both else limits


def typical_only(spec):
    return spec.get("corners") == ["tt"]


def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    body = [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule, *body, rule]


def crossing_lines(logs, specs):
    order = [name for names in FIGURES.values() for name in names]
    rows = [(log, row) for log in logs for row in log.rows]
    for log, row in rows:
        if row.name not in specs:
            raise CrossingError(f"{log.bench}: row {row.name} is in no configuration")

    def rank(pair):
        figure = specs[pair[1].name]["figure"].split(".")[-1]
        return order.index(figure) if figure in order else len(order)

    lines = []
    for log, row in sorted(rows, key=rank):
        spec = specs[row.name]
        marks = ["own row"] * spec["own"] + ["stretch"] * bool(spec.get("stretch")) + ["typical only"] * typical_only(spec)
        limit = with_unit(limit_words(row.limits), row.unit) + f" ({', '.join(marks)})" * bool(marks)
        if row.status == "not measured":
            lines.append([row.name, spec["figure"], limit, "", "", "not measured"])
            continue
        worst = with_unit(f"{row.value:.6g}", row.unit)
        if row.spread:
            worst += f" ({row.spread[0]} values, {row.spread[1]:.6g} to {row.spread[2]:.6g})"
        status = row.status.removesuffix(" on the schematic")
        if status == "missed":
            status += " by " + with_unit(f"{row.miss():.3g}", row.unit)
        lines.append([row.name, spec["figure"], limit, worst, row.where or "corner", status])

    # Figures that no row judges, and corner values of figures whose rows all set their own conditions
    for log in logs:
        for name in FIGURES.get(log.bench, []):
            figure = f"{log.bench}.{name}"
            judging = [specs[row.name] for _, row in rows if specs[row.name]["figure"] == figure]
            unit = next((row.unit for _, row in rows if specs[row.name]["figure"] == figure), "")
            if not judging and log.values(name):
                lines.append(["no row", figure, "no limit", with_unit(figure_range(log.values(name)), unit), "every run", ""])
            elif all(spec.get("at") for spec in judging) and name in log.points.get("corner", {}):
                value = with_unit(figure_range(log.points["corner"][name]), unit)
                lines.append(["no row", figure, "no limit", value, "corner", ""])
    return table(["Row", "Figure", "Limit", "Worst", "Where", "Status"], lines)


def page(config_path, crossings, logs, specs, problems):
    netlists = sorted({log.netlists for log in logs if log.netlists})
    missed = [(log, row) for log in logs for row in log.rows if row.status.startswith("missed")]
    failures = [f"{log.crossing}, {failure}" for log in logs for failure in log.failures] + problems
    example = logs[0].command if logs else ""

    out = ["Crossings of the corners", "========================", "",
           "The LNA is signed off at four corners (tt, ss_hot, ss_cold and ff_cold), which move process, supply, "
           "temperature and the passives together. The crossings pull them apart: slow and cold, fast and hot at low "
           "supply, and the kit's resistors and capacitors against the transistors. Each bench of the sign-off "
           "configuration runs once at each crossing. The crossings are outside CI and gate nothing.", ""]
    schematic = sorted({cell for words in netlists if words.startswith("Schematic of ")
                        for cell in words.removeprefix("Schematic of ").split(", ")})
    if schematic:
        cells = ", ".join(schematic[:-1]) + " and " * (len(schematic) > 1) + schematic[-1]
        out.append(f"The figures on this page are from the schematic of {cells}, as the last line of every log says.")
        if drawn := extracted_cells(logs):
            out[-1] += (f" The netlists of {', '.join(drawn[:-1]) + ' and ' * (len(drawn) > 1) + drawn[-1]} are "
                        "the extracted layouts (capacitance only).")
        if "lna_core" in schematic:
            out[-1] += (" Extraction adds capacitance at d1 and d2, so run the crossings again once the drawn "
                        "blocks are in the sign-off configuration.")
    elif drawn := extracted_cells(logs):
        out.append(f"Every figure on this page comes from the extracted layout (capacitance only) of "
                   f"{', '.join(drawn[:-1]) + ' and ' * (len(drawn) > 1) + drawn[-1]}.")
    else:
        out.append(f"The logs name these netlists: {'; '.join(netlists)}.")
    out.append("")

    out += ["Running", "-------", "",
            "You run the crossings with ``make crossings``. It runs one command for each crossing and bench, "
            "two at a time, for example::", "", f"   {example}", "",
            f"{config_path} includes the sign-off configuration, so the benches, cells and rows are those of "
            "sign-off, and it adds the crossings as corners. Each run is logged in build/crossings/ as "
            "CROSSING_BENCH.log, and benches/design/crossings_table.py then writes this page. The target fails "
            "after every run is done when a run fails or when the runs simulated different cell netlists, and not "
            "when a row is missed.", "",
            "A row keeps its own conditions at a crossing. The trim rows still read the core current at 27 C and "
            "1.8 V after the production trim, at the process and passives of the crossing, with their mismatch "
            "samples, so crossings that differ only in supply and temperature give the same trim rows. The core "
            "current at the supply and temperature of the crossing, with the code held, is listed as a figure "
            "without a row. A limit marked own row is the project's own and not the specification's. "
            "A limit marked typical only is set by the specification at the typical corner, so a "
            "figure against it at a crossing is a record and not a miss of the specification. Worst is the value "
            "nearest to or furthest past the limit, and Where gives its conditions.", "",
            "Crossings", "---------", ""]
    out += table(["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                 [[corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                   corner.get("res", "typical")] for corner in crossings])
    out += ["", "Results", "-------", ""]
    for corner in crossings:
        name = corner["name"]
        out += [name, "~" * len(name), ""]
        out += crossing_lines([log for log in logs if log.crossing == name], specs)
        out.append("")

    out += ["Missed rows", "-----------", ""]
    for log, row in missed:
        note = ", a limit of the typical corner only" * typical_only(specs[row.name]) + ", an own row" * specs[row.name]["own"]
        out.append(f"- {row.name} at {log.crossing}: {with_unit(f'{row.value:.6g}', row.unit)} against "
                   f"{with_unit(limit_words(row.limits), row.unit)}, missed by {with_unit(f'{row.miss():.3g}', row.unit)}"
                   f"{note}.")
    if not missed:
        out.append("No row missed at any crossing.")
    out += ["", "Failed runs", "-----------", ""]
    out += [f"- {failure}" for failure in failures] or ["Every run gave its figures."]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: crossings_table.py CONFIG BENCHES LOG_FOLDER PAGE", file=sys.stderr)
        return 2
    config_path, benches, folder, output = argv[1], argv[2].split(), Path(argv[3]), Path(argv[4])
    try:
        crossings, specs = configuration(config_path)
        if not crossings:
            raise CrossingError(f"{config_path} adds no corner")
        logs = []
        for corner in crossings:
            for bench in benches:
                path = folder / f"{corner['name']}_{bench}.log"
                print(f"reading {path}")
                try:
                    text = path.read_text()
                except OSError as error:
                    raise CrossingError(f"cannot read {path}: {error.strerror}") from None
                try:
                    logs.append(read_log(text, bench, corner["name"]))
                except CrossingError as error:
                    raise CrossingError(f"{path}: {error}") from None

        # Check that every run simulated the same netlists
        digests, problems = {}, []
        for log in logs:
            if log.netlists:
                digests.setdefault(netlist_digest(log), []).append(f"{log.crossing}_{log.bench}")
        if "" in digests:
            raise CrossingError(f"no netlists found for {', '.join(digests[''])}")
        if len(digests) > 1:
            groups = "; ".join(f"{digest}: {', '.join(runs)}" for digest, runs in digests.items())
            problems.append(f"The runs simulated different netlists ({groups}).")
        print(f"netlists of every run: {', '.join(digests) or 'none'}")
        text = page(config_path, crossings, logs, specs, problems)
    except (CrossingError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossing tables failed: {error}", file=sys.stderr)
        return 1

    output.write_text(text)
    print(f"wrote {output}")
    failures = [failure for log in logs for failure in log.failures] + problems
    for failure in failures:
        print(f"failed run: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

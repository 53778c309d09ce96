#!/usr/bin/env python3
# Datasheet table of the sign-off rows

import argparse
import csv
import datetime
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# Netlist behind each row's figure
SOURCES = {
    "iip3": "model, a1 and a3 from the schematic sweep",
    "model_s21": "model against the extracted macro",
    "model_code_s21": "model against the extracted macro",
    "model_band": "model against the extracted macro",
    "model_p1db": "model against the schematic sweep",
    "model_settle": "model against the extracted macro",
    "core_s11": "extracted core",
    "dac_steps": "extracted bias",
    "follower_s21": "extracted follower",
}
DEFAULT_SOURCE = "extracted macro"


class TableError(Exception):
    pass


def read_rows(config):
    """[[spec]] rows of a configuration and of every file it includes, in order."""
    try:
        data = tomllib.loads((ROOT / config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from None
    rows = []
    if "include" in data:
        rows += read_rows(data["include"])
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """Figures of a run by row and corner, from the sign-off's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: garbled value {line['value']!r} of {line['row']}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {line['row']} at {line['where']} is not finite")
                corner = line["where"].split()[0]
                values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    return values


def worst(values, low=None, high=None):
    """The value with the least margin to the row's bounds."""
    if not values:
        raise TableError("no value to judge")
    if low is None and high is None:
        raise TableError("a row without a bound has no worst value")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    return f"{value:.4g}"


def table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", *(f"     - {corner}" for corner in CORNERS),
             "     - Worst", "     - Netlist", "     - Run"]
    for config, values in runs:
        for row in read_rows(config):
            name = row["name"]
            if name not in values:
                raise TableError(f"the run of {config} has no figure of {name}")
            low, high = row.get("min"), row.get("max")
            cells = []
            for corner in CORNERS:
                found = values[name].get(corner)
                cells.append(number(worst(found, low, high)) if found else "not run")
            every = [value for corner in values[name].values() for value in corner]
            label = name + (" (stretch)" if row.get("stretch") else "")
            lines += [f"   * - {label}", f"     - {limit_text(row)}", *(f"     - {cell}" for cell in cells),
                      f"     - {number(worst(every, low, high))}", f"     - {SOURCES.get(name, DEFAULT_SOURCE)}",
                      f"     - ``signoff run {config}``"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of rows from sign-off runs.")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("configs", nargs="+", help="configurations, each with its run under build/signoff/NAME")
    options = parser.parse_args(argv)
    try:
        runs, dates = [], []
        for config in options.configs:
            folder = ROOT / "build" / "signoff" / Path(config).stem
            print(f"reading {folder / 'spec' / 'values.csv'}", flush=True)
            runs.append((config, read_values(folder / "spec" / "values.csv")))
            report = folder / "report.json"
            if not report.is_file():
                raise TableError(f"{report} is missing")
            dates.append(datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc))
        text = table(runs)
    except TableError as error:
        print(f"datasheet table: {error}", file=sys.stderr)
        return 1
    stamp = max(dates).strftime("%Y-%m-%d")
    header = (f".. Written by doc/datasheet_table.py from the sign-off runs of {stamp}; do not edit.\n\n")
    Path(options.output).write_text(header + text)
    print(f"wrote {options.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

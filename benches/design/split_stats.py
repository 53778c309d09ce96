#!/usr/bin/env python3
# Mismatch split statistics

import math
import statistics
import sys

COLUMNS = ["dac", "mirror", "core", "k"]


class SplitError(Exception):
    pass


def read_split(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error.strerror}") from None
    seeds, rows = set(), []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 + len(COLUMNS) or fields[1] != "split":
            raise SplitError(f"{path}:{number}: not a split line: {line!r}")
        seed = fields[0]
        if seed in seeds:
            raise SplitError(f"{path}:{number}: seed {seed} printed twice")
        seeds.add(seed)
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise SplitError(f"{path}:{number}: garbled number in {line!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SplitError(f"{path}:{number}: a ratio is not a positive number: {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise SplitError(f"{path}: {len(rows)} seeds, a spread needs at least 2")
    return rows


def spread(rows):
    result = {}
    for index, name in enumerate(COLUMNS):
        column = [row[index] for row in rows]
        mean = statistics.mean(column)
        result[name] = {"mean": mean, "sigma_pct": 100 * statistics.stdev(column) / mean,
                        "least": min(column), "greatest": max(column)}
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: split_stats.py SPLIT_FILE", file=sys.stderr)
        return 2
    try:
        rows = read_split(argv[1])
    except SplitError as error:
        print(f"split stats failed: {error}", file=sys.stderr)
        return 1
    print(f"{len(rows)} seeds")
    for name, figures in spread(rows).items():
        print(f"{name:7s} mean {figures['mean']:.4f}  sigma {figures['sigma_pct']:.2f}%  "
              f"least {figures['least']:.4f}  greatest {figures['greatest']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

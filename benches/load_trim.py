#!/usr/bin/env python3
# LNA load trim, figures of the load-code sweep

import math
import os
import re
import sys
from pathlib import Path

CODES = range(32)
DEFAULT_CODE = 15

# Target S21 of the gain trim at 2.44 GHz, 27 C and 1.8 V
# It lies near the middle of the window that every process and passive corner can reach with
# 0.3 dB to spare, and above the stretch row's 14 dB at tt.
TARGET_S21_DB = 15.65

# The deck starts each reading here, so a code whose sweep failed cannot pass as a gain
UNREAD_DB = -900.0

LINE = re.compile(r"^load trim code (\S+): S21 (\S*) dB\s*$")


class LoadTrimError(Exception):
    pass


def read_sweep(text):
    """S21 in dB at every load code, from the echo lines of the deck."""
    readings = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("load trim code"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise LoadTrimError(f"line {number} is garbled: {line.strip()!r}")
        try:
            code = int(match.group(1))
            value = float(match.group(2))
        except ValueError:
            raise LoadTrimError(f"line {number} is garbled: {line.strip()!r}") from None
        if code not in CODES:
            raise LoadTrimError(f"line {number} names code {code}, outside 0 to 31")
        if code in readings:
            raise LoadTrimError(f"code {code} is read twice")
        if not math.isfinite(value) or value <= UNREAD_DB:
            raise LoadTrimError(f"code {code} has no S21 reading ({match.group(2)})")
        readings[code] = value
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise LoadTrimError(f"no S21 reading at load codes {missing}")
    return [readings[code] for code in CODES]


def figures(s21, target=TARGET_S21_DB):
    """Steps between adjacent codes (positive when S21 falls) and the target's margins."""
    if len(s21) != len(CODES):
        raise LoadTrimError(f"{len(s21)} readings, not {len(CODES)}")
    steps = [s21[code] - s21[code + 1] for code in CODES[:-1]]
    largest = max(range(len(steps)), key=lambda code: steps[code])
    smallest = min(range(len(steps)), key=lambda code: steps[code])
    above = s21[0] - target
    below = target - s21[-1]
    return {
        "s21_code0_db": s21[0],
        "s21_default_db": s21[DEFAULT_CODE],
        "s21_code31_db": s21[-1],
        "range_db": s21[0] - s21[-1],
        "step_max_db": steps[largest],
        "step_max_code": largest,
        "step_min_db": steps[smallest],
        "step_min_code": smallest,
        "target_db": target,
        "reach_high_db": above,
        "reach_low_db": below,
        "reach_db": min(above, below),
    }


def evaluate(log):
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise LoadTrimError(f"cannot read {log}: {error.strerror}") from None
    return figures(read_sweep(text))


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("load_trim: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 1
    try:
        result = evaluate(Path(folder) / "run.log")
    except LoadTrimError as error:
        print(f"load_trim failed: {error}", file=sys.stderr)
        return 1
    print(f"load trim: S21 {result['s21_code0_db']:.3f} dB at code 0 to {result['s21_code31_db']:.3f} dB at "
          f"code 31, largest step {result['step_max_code']} to {result['step_max_code'] + 1}, smallest step "
          f"{result['step_min_code']} to {result['step_min_code'] + 1}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

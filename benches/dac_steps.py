#!/usr/bin/env python3
# Trim DAC step error

import math
import os
import re
import sys
from pathlib import Path

CODES = 16
RATIO_AT_CODE0 = 0.80
RATIO_STEP = 0.032

READING = re.compile(r"^\s*dac_ma_(\S*?)\s*=\s*(\S*)\s*$")


class StepError(Exception):
    pass


def readings(text):
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = READING.match(line)
        if not match:
            continue
        code, value = match[1], match[2]
        if not re.fullmatch(r"\d+", code) or int(code) >= CODES:
            raise StepError(f"line {number} names code {code!r}, not 0 to {CODES - 1}")
        try:
            current = float(value)
        except ValueError:
            raise StepError(f"line {number} holds {value!r} where the code {code} current belongs") from None
        if not math.isfinite(current) or current <= 0:
            raise StepError(f"line {number} gives code {code} a current of {value} mA")
        if int(code) in found:
            raise StepError(f"line {number} reads code {code} a second time")
        found[int(code)] = current
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise StepError(f"no current for code {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


def step_errors(currents):
    """Error of each code in steps, the ratio read as 0.80 times the current over its code-0 value."""
    if len(currents) != CODES:
        raise StepError(f"{len(currents)} currents, not {CODES}")
    ratios = [RATIO_AT_CODE0 * current / currents[0] for current in currents]
    return [(ratio - (RATIO_AT_CODE0 + RATIO_STEP * code)) / RATIO_STEP for code, ratio in enumerate(ratios)]


def worst(errors):
    code = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return code, abs(errors[code])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dac steps: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        currents = readings(log.read_text(errors="replace"))
        errors = step_errors(currents)
    except (OSError, StepError) as error:
        print(f"dac steps: {log}: {error}", file=sys.stderr)
        return 1

    # Print every code, then the worst
    for code, (current, error) in enumerate(zip(currents, errors)):
        print(f"dac steps: code {code:2d} {current:.4f} mA, ratio {RATIO_AT_CODE0 * current / currents[0]:.4f}, "
              f"error {error:+.3f} LSB")
    code, error = worst(errors)
    print(f"step_error_code = {code}")
    print(f"step_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

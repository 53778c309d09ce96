#!/usr/bin/env python3
# LNA model run

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
MODEL = HERE / "lna.sv"
TESTBENCH = HERE / "lna_tb.sv"
TOP = "lna_tb"

FIGURES = ("iip3_dbm", "s21_db", "strong_tone_gain_db", "pd_peak_v")
COEFFICIENTS = ("a1", "a3")

# The testbench prints the coefficients with 12 significant digits
ECHO_TOLERANCE = 1e-9

LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S*)\s*$")


class ModelError(Exception):
    pass


def parse_log(text):
    """Figures and coefficients of one testbench run, checked for a pass."""
    found = {}
    passed = False
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("model check failed"):
            raise ModelError(f"line {number}: {line.strip()}")
        if line.strip() == "model check passed":
            passed = True
            continue
        match = LINE.match(line)
        if not match or match[1] not in FIGURES + COEFFICIENTS:
            continue
        name, text_value = match[1], match[2]
        if name in found:
            raise ModelError(f"line {number} gives {name} a second time")
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"line {number} holds {text_value!r} where {name} belongs") from None
        if not math.isfinite(value):
            raise ModelError(f"line {number} gives {name} = {text_value}")
        found[name] = value
    missing = [name for name in FIGURES + COEFFICIENTS if name not in found]
    if missing:
        raise ModelError(f"the log has no {', '.join(missing)}")
    if not passed:
        raise ModelError("the log has no 'model check passed' line")
    return found


def check_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} = {value} is not finite")
    return number


def run(command, folder, what):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{what} did not start: {error}") from None


def run_model(a1, a3, folder, tone_dbm=-40.0, iverilog=None, vvp=None, model=MODEL):
    """Compile and run the model testbench in folder, return its four figures."""
    a1 = check_number("a1", a1)
    a3 = check_number("a3", a3)
    tone_dbm = check_number("tone_dbm", tone_dbm)
    iverilog = iverilog or os.environ.get("IVERILOG", "iverilog")
    vvp = vvp or os.environ.get("VVP", "vvp")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    log = folder / "model.log"

    # Clear the last run
    for stale in (image, log):
        stale.unlink(missing_ok=True)

    # Compile with the coefficients
    compile_command = [iverilog, "-g2012", "-s", TOP, "-o", str(image),
                       "-P", f"{TOP}.A1={a1!r}", "-P", f"{TOP}.A3={a3!r}",
                       "-P", f"{TOP}.TWO_TONE_DBM={tone_dbm!r}",
                       str(Path(model).resolve()), str(TESTBENCH)]
    done = run(compile_command, folder, iverilog)
    (folder / "compile.log").write_text(f"$ {' '.join(compile_command)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0 or done.stderr.strip() or not image.is_file():
        raise ModelError(f"{iverilog} failed with exit code {done.returncode}: {done.stderr.strip()}")

    # Simulate
    done = run([vvp, "-n", image.name], folder, vvp)
    log.write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.startswith("model check failed")]
    if failed:
        raise ModelError(failed[0])
    if done.returncode != 0:
        raise ModelError(f"{vvp} ended with exit code {done.returncode}, see {log}")
    found = parse_log(done.stdout)

    # Confirm the coefficients reached the testbench
    for name, requested in (("a1", a1), ("a3", a3)):
        if not math.isclose(found[name], requested, rel_tol=ECHO_TOLERANCE):
            raise ModelError(f"the testbench used {name} = {found[name]:.12g}, not {requested:.12g}")
    return {name: found[name] for name in FIGURES}


def main():
    parser = argparse.ArgumentParser(description="Run the LNA model testbench")
    parser.add_argument("--a1", required=True, help="linear coefficient")
    parser.add_argument("--a3", required=True, help="cubic coefficient in 1/V^2")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--tone-dbm", default="-40.0", help="two-tone power per tone, available")
    options = parser.parse_args()
    print(f"model run in {options.folder} with a1 = {options.a1}, a3 = {options.a3}", file=sys.stderr)
    try:
        figures = run_model(options.a1, options.a3, options.folder, tone_dbm=options.tone_dbm)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}" if name != "pd_peak_v" else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# LNA model run

import argparse
import json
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

# Model parameters of one corner, as the testbench names them in lower case
PARAMETERS = ("k_untrimmed", "current_ref", "gain_ref", "gain_exponent", "a3", "clip_v", "band_hz", "band_q",
              "load_step", "enable_delay", "enable_tau")
DEFAULTS = {"k_untrimmed": 1.007, "current_ref": 3.98e-3, "gain_ref": 5.70, "gain_exponent": 0.37, "a3": -177.0,
            "clip_v": 0.365, "band_hz": 2.44e9, "band_q": 2.0, "load_step": 0.0157, "enable_delay": 400e-9,
            "enable_tau": 33e-9}

# Conditions of the run, integers first
CONDITIONS = {"code": 6, "held_code": 6, "load_code": 15, "iref_scale": 1.0, "vdd": 1.8, "two_tone_dbm": -60.0}
INTEGERS = ("code", "held_code", "load_code")

FIGURES = ("pd_peak_v", "unpowered_peak_v", "settle_ns", "s21_db", "iip3_dbm", "im3_sign",
           "band_low_s21_db", "band_high_s21_db", "code_0_s21_db", "code_7_s21_db", "code_15_s21_db",
           "iref_low_s21_db", "iref_high_s21_db", "load_0_s21_db", "load_15_s21_db", "load_31_s21_db")

# The testbench prints the parameters with 12 significant digits
ECHO_TOLERANCE = 1e-9

LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S*)\s*$")
COMPRESSION = re.compile(r"^compression\s+(\S+)\s+(\S+)\s*$")


class ModelError(Exception):
    pass


def number(name, text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where} holds {text!r} where {name} belongs") from None
    if not math.isfinite(value):
        raise ModelError(f"{where} gives {name} = {text}")
    return value


def parse_log(text):
    """Figures, echoed parameters and compression sweep of one testbench run, checked for a pass."""
    found = {}
    compression = []
    passed = False
    for count, line in enumerate(text.splitlines(), start=1):
        where = f"line {count}"
        if line.startswith("model check failed"):
            raise ModelError(f"{where}: {line.strip()}")
        if line.strip() == "model check passed":
            passed = True
            continue
        match = COMPRESSION.match(line)
        if match:
            compression.append((number("a compression level", match[1], where),
                                number("a compression gain", match[2], where)))
            continue
        match = LINE.match(line)
        if not match or match[1] not in FIGURES + PARAMETERS:
            continue
        name = match[1]
        if name in found:
            raise ModelError(f"{where} gives {name} a second time")
        found[name] = number(name, match[2], where)
    missing = [name for name in FIGURES + PARAMETERS if name not in found]
    if missing:
        raise ModelError(f"the log has no {', '.join(missing)}")
    if len(compression) < 2:
        raise ModelError(f"the log has {len(compression)} compression levels, not two or more")
    levels = [level for level, _ in compression]
    if levels != sorted(set(levels)):
        raise ModelError("the compression levels do not rise")
    if not passed:
        raise ModelError("the log has no 'model check passed' line")
    return found, compression


def checked(values, defaults, kind):
    unknown = sorted(set(values) - set(defaults))
    if unknown:
        raise ModelError(f"unknown {kind}: {', '.join(unknown)}")
    result = {}
    for name, default in defaults.items():
        value = values.get(name, default)
        if name in INTEGERS:
            if isinstance(value, bool) or not isinstance(value, int) and not (isinstance(value, float)
                                                                             and value.is_integer()):
                raise ModelError(f"{name} = {value!r} is not a whole number")
            result[name] = int(value)
            continue
        try:
            result[name] = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(result[name]):
            raise ModelError(f"{name} = {value} is not finite")
    return result


def run(command, folder, what):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{what} did not start: {error}") from None


def run_model(parameters, folder, conditions=None, iverilog=None, vvp=None, model=MODEL):
    """Compile and run the model testbench in folder, return its figures and compression sweep."""
    parameters = checked(parameters, DEFAULTS, "model parameters")
    conditions = checked(conditions or {}, CONDITIONS, "conditions")
    iverilog = iverilog or os.environ.get("IVERILOG", "iverilog")
    vvp = vvp or os.environ.get("VVP", "vvp")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    log = folder / "model.log"

    # Clear the last run
    for stale in (image, log):
        stale.unlink(missing_ok=True)

    # Compile with the parameters and conditions
    overrides = []
    for name, value in {**parameters, **conditions}.items():
        overrides += ["-P", f"{TOP}.{name.upper()}={value!r}"]
    compile_command = [iverilog, "-g2012", "-s", TOP, "-o", str(image), *overrides,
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
    found, compression = parse_log(done.stdout)

    # Confirm the parameters reached the testbench
    for name in PARAMETERS:
        if not math.isclose(found[name], parameters[name], rel_tol=ECHO_TOLERANCE):
            raise ModelError(f"the testbench used {name} = {found[name]:.12g}, not {parameters[name]:.12g}")
    figures = {name: found[name] for name in FIGURES}
    figures["compression"] = compression
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the LNA model testbench")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--parameters", help="JSON file of model parameters, the defaults where absent")
    for name, default in CONDITIONS.items():
        parser.add_argument(f"--{name.replace('_', '-')}", default=str(default), help=f"default {default}")
    options = parser.parse_args()
    print(f"model run in {options.folder}", file=sys.stderr)
    try:
        parameters = json.loads(Path(options.parameters).read_text()) if options.parameters else {}
        conditions = {name: getattr(options, name) for name in CONDITIONS}
        for name in INTEGERS:
            if not re.fullmatch(r"[0-9]+", conditions[name]):
                raise ModelError(f"{name} = {conditions[name]!r} is not a whole number")
            conditions[name] = int(conditions[name])
        figures = run_model(parameters, options.folder, conditions)
    except (OSError, ValueError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        if name.endswith("_v"):
            print(f"{name} = {figures[name]:g}")
        elif name == "im3_sign":
            print(f"{name} = {figures[name]:.0f}")
        else:
            print(f"{name} = {figures[name]:.6f}")
    for level, gain in figures["compression"]:
        print(f"compression {level:.3f} {gain:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

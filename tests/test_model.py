# Real-number model tests

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "run_model.py"
sys.path.insert(0, str(ROOT / "model"))

from run_model import CONDITIONS, DEFAULTS, FIGURES, PARAMETERS, ModelError, parse_log, run_model  # noqa: E402

DEFAULT_LOAD_CODE = 15
LOAD_FIGURES = ("load_0_s21_db", "load_31_s21_db")


def good_log():
    lines = [f"{name} = {index + 0.5}" for index, name in enumerate(FIGURES)]
    lines += [f"compression {level:.3f} {15.0 - 0.1 * index:.6f}" for index, level in enumerate((-30.0, -28.0, -26.0))]
    lines += [f"{name} = {DEFAULTS[name]!r}" for name in PARAMETERS]
    lines += ["model check passed", "lna_tb.sv:370: $finish called at 5373632500 (1fs)"]
    return "\n".join(lines) + "\n"


# Equations of the model, written apart from it

def current(code, scale=1.0, parameters=DEFAULTS):
    return parameters["k_untrimmed"] * 4e-3 * scale * (0.80 + 0.032 * code)


def load_db(load_code, parameters=DEFAULTS):
    step = parameters["load_step"]
    return 20 * math.log10((1 + step * DEFAULT_LOAD_CODE) / (1 + step * load_code))


def gain_db(code, scale=1.0, parameters=DEFAULTS, load_code=DEFAULT_LOAD_CODE):
    ratio = current(code, scale, parameters) / parameters["current_ref"]
    return 20 * math.log10(parameters["gain_ref"] * ratio ** parameters["gain_exponent"]) + \
        load_db(load_code, parameters)


def formula_iip3(gain, a3):
    amplitude = math.sqrt(4 / 3 * abs(gain / a3))
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def band_db(hertz, parameters=DEFAULTS):
    def resonator(frequency):
        offset = frequency / parameters["band_hz"] - parameters["band_hz"] / frequency
        return -10 * math.log10(1 + (parameters["band_q"] * offset) ** 2)
    return resonator(hertz) - resonator(2.44e9)


def settle_ns(parameters=DEFAULTS):
    return (parameters["enable_delay"] + parameters["enable_tau"] * math.log(50)) * 1e9


def measured(folder, conditions=None, **changes):
    figures = run_model({**DEFAULTS, **changes}, folder, conditions)
    print(changes, ", ".join(f"{name} = {figures[name]:.6g}" for name in FIGURES))
    return figures


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return measured(tmp_path_factory.mktemp("reference"))


def faulty_model(folder, old, new):
    source = (ROOT / "model" / "lna.sv").read_text()
    assert source.count(old) == 1, old
    path = folder / "lna_faulty.sv"
    path.write_text(source.replace(old, new))
    return path


# Known answers

def test_equation_helpers():
    assert current(6) == pytest.approx(3.99578e-3, rel=1e-5)
    assert formula_iip3(5.70, -177.0) == pytest.approx(-3.6716, abs=1e-4)
    assert settle_ns() == pytest.approx(529.097, abs=1e-3)
    assert load_db(0) == pytest.approx(1.8369, abs=1e-4)
    assert load_db(DEFAULT_LOAD_CODE) == 0.0
    assert load_db(31) == pytest.approx(-1.6076, abs=1e-4)


def test_default_load_code_agrees():
    # The schematic benches, the model, its testbench and the fit must refer GAIN_REF to one load code
    print("reading the default load code of the benches, the model and the fit")
    sys.path.insert(0, str(ROOT))
    from benches import model_fit
    pins = (ROOT / "benches" / "lna_pins.inc").read_text()
    model = (ROOT / "model" / "lna.sv").read_text()
    testbench = (ROOT / "model" / "lna_tb.sv").read_text()
    assert re.findall(r"(?m)^\.param load_code=(\S+)$", pins) == ["15"]
    assert re.findall(r"localparam real DEFAULT_LOAD_CODE = (\S+);", model) == ["15.0"]
    assert re.findall(r"localparam int DEFAULT_LOAD_CODE = (\S+);", testbench) == ["15"]
    assert re.findall(r"parameter int LOAD_CODE = (\S+);", testbench) == ["15"]
    assert CONDITIONS["load_code"] == model_fit.DEFAULT_LOAD_CODE == DEFAULT_LOAD_CODE


def test_reference_figures(reference):
    assert reference["pd_peak_v"] == 0.0
    assert reference["unpowered_peak_v"] == 0.0
    assert reference["settle_ns"] == pytest.approx(settle_ns(), abs=0.03)
    assert reference["s21_db"] == pytest.approx(gain_db(6), abs=0.01)
    assert reference["iip3_dbm"] == pytest.approx(formula_iip3(5.70, -177.0), abs=0.05)
    assert reference["band_low_s21_db"] == pytest.approx(gain_db(6) + band_db(2.0e9), abs=0.05)
    assert reference["band_high_s21_db"] == pytest.approx(gain_db(6) + band_db(3.0e9), abs=0.05)
    for code in (0, 7, 15):
        assert reference[f"code_{code}_s21_db"] == pytest.approx(gain_db(code), abs=0.01)
    assert reference["iref_low_s21_db"] == pytest.approx(gain_db(6, 0.8), abs=0.01)
    assert reference["iref_high_s21_db"] == pytest.approx(gain_db(6, 1.2), abs=0.01)
    for load_code in (0, 15, 31):
        assert reference[f"load_{load_code}_s21_db"] == pytest.approx(gain_db(6, load_code=load_code), abs=0.01)


def test_reference_compresses_at_the_clip(reference):
    levels = [level for level, _ in reference["compression"]]
    gains = [gain for _, gain in reference["compression"]]
    assert levels == sorted(levels) and levels[0] == -30.0 and levels[-1] == -2.0
    assert gains[0] == pytest.approx(reference["s21_db"], abs=0.05)
    assert gains[-1] < reference["s21_db"] - 6.0


def test_doubled_expanding_a3_lowers_iip3_by_3_01_db(reference, tmp_path):
    # The core's and the follower's third-order terms pass the tuned load at slightly other phases,
    # so the intercept moves a few hundredths of a dB off the formula's 3.01 dB
    doubled = measured(tmp_path, a3=354.0)
    assert doubled["iip3_dbm"] - reference["iip3_dbm"] == pytest.approx(-3.0103, abs=0.05)
    assert doubled["s21_db"] == pytest.approx(reference["s21_db"], abs=0.01)
    assert (reference["im3_sign"], doubled["im3_sign"]) == (-1, 1)


def test_unequal_gain_in_both_orders(tmp_path):
    # Reuse one folder, so a stale image or log would show
    for gain in (8.0, 4.0):
        figures = measured(tmp_path, gain_ref=gain, a3=-177.0 * gain / 5.70)
        changed = {**DEFAULTS, "gain_ref": gain}
        assert figures["s21_db"] == pytest.approx(gain_db(6, parameters=changed), abs=0.01)
        assert figures["code_15_s21_db"] == pytest.approx(gain_db(15, parameters=changed), abs=0.01)


def test_default_load_code_holds_every_other_figure(reference, tmp_path):
    # At the default load code the gain law must not depend on the load step at all
    changed = {**DEFAULTS, "load_step": 0.05}
    figures = measured(tmp_path, load_step=0.05)
    for name in FIGURES:
        if name not in LOAD_FIGURES:
            assert figures[name] == reference[name], name
    assert figures["compression"] == reference["compression"]
    for load_code in (0, 31):
        name = f"load_{load_code}_s21_db"
        assert figures[name] == pytest.approx(gain_db(6, parameters=changed, load_code=load_code), abs=0.01)
        assert abs(figures[name] - reference[name]) > 1.0


def test_unequal_load_step_in_both_orders(tmp_path):
    # Reuse one folder, so a stale image or log would show
    for step in (0.03, 0.01):
        changed = {**DEFAULTS, "load_step": step}
        figures = measured(tmp_path, load_step=step)
        for load_code in (0, 15, 31):
            assert figures[f"load_{load_code}_s21_db"] == \
                pytest.approx(gain_db(6, parameters=changed, load_code=load_code), abs=0.01)


def test_conditions_and_enable(reference, tmp_path):
    # Load code 5 sets ltrim0 and ltrim2, so swapped pin weights would show
    changes = {"enable_delay": 200e-9, "enable_tau": 66e-9}
    figures = measured(tmp_path, {"code": 9, "held_code": 3, "load_code": 5, "iref_scale": 1.1}, **changes)
    assert figures["s21_db"] == pytest.approx(gain_db(9, 1.1, load_code=5), abs=0.01)
    assert figures["code_0_s21_db"] == pytest.approx(gain_db(0, 1.1, load_code=5), abs=0.01)
    assert figures["iref_low_s21_db"] == pytest.approx(gain_db(3, 0.88, load_code=5), abs=0.01)
    assert figures["load_0_s21_db"] == pytest.approx(gain_db(3, 1.1, load_code=0), abs=0.01)
    assert figures["load_31_s21_db"] == pytest.approx(gain_db(3, 1.1, load_code=31), abs=0.01)
    assert figures["settle_ns"] == pytest.approx(settle_ns({**DEFAULTS, **changes}), abs=0.03)
    assert figures["settle_ns"] - reference["settle_ns"] == pytest.approx(-200 + 33 * math.log(50), abs=0.05)


# Rejected parameters

@pytest.mark.parametrize("changes, conditions", [({"gain_ref": 0.0}, None), ({"a3": 0.0}, None),
                                                 ({"clip_v": -0.3}, None), ({"band_q": 0.0}, None),
                                                 ({"enable_tau": 0.0}, None), ({"current_ref": -1e-3}, None),
                                                 ({"load_step": 0.0}, None), ({"load_step": -0.0157}, None),
                                                 ({}, {"load_code": 32}), ({}, {"load_code": -1})])
def test_testbench_rejects_parameters(changes, conditions, tmp_path):
    with pytest.raises(ModelError, match="model check failed"):
        run_model({**DEFAULTS, **changes}, tmp_path, conditions)
    assert "model check failed" in (tmp_path / "model.log").read_text()


@pytest.mark.parametrize("changes, conditions", [({"gain_ref": math.nan}, None), ({"a3": math.inf}, None),
                                                 ({"gain_ref": "5.7x"}, None), ({"gain": 5.7}, None),
                                                 ({"load_step": math.nan}, None), ({"load_step": "16m"}, None),
                                                 ({}, {"code": 6.5}), ({}, {"load_code": 15.5}),
                                                 ({}, {"load_code": "15"}), ({}, {"corner": "tt"})])
def test_unusable_values(changes, conditions, tmp_path):
    with pytest.raises(ModelError, match="not|unknown"):
        run_model({**DEFAULTS, **changes}, tmp_path, conditions)


# Faulty models

@pytest.mark.parametrize("old, new", [
    ("core_a3 = A3 * gain / GAIN_REF +", "core_a3 = -A3 * gain / GAIN_REF +"),
    ("gain * gain * gain / (3.0 * CLIP_V * CLIP_V)", "gain * gain * gain / (6.0 * CLIP_V * CLIP_V)"),
    ("GAIN_REF * load_scale * (core_current", "2.0 * GAIN_REF * load_scale * (core_current"),
    ("localparam real RATIO_STEP = 0.032;", "localparam real RATIO_STEP = 0.064;"),
    ("$realtime - enable_time >= ENABLE_DELAY", "$realtime - enable_time >= 0.0"),
    ("next = powered && !unknown && !pd;", "next = powered && !unknown;"),
    ("powered = vdd - vss >= SUPPLY_LEAST && vdd_core - vss >= SUPPLY_LEAST;", "powered = 1'b1;"),
    ("centre = bilinear * $tan(PI * BAND_HZ * STEP);", "centre = bilinear * $tan(PI * 1.1 * BAND_HZ * STEP);"),
])
def test_testbench_catches_faulty_model(old, new, tmp_path):
    with pytest.raises(ModelError, match="model check failed") as error:
        run_model(DEFAULTS, tmp_path, model=faulty_model(tmp_path, old, new))
    print(new, "->", error.value)


# Load code 22 sets ltrim1, ltrim2 and ltrim4, so a swap of the ltrim0 and ltrim4 weights shows
LOAD_LAW = "(1.0 + LOAD_STEP * DEFAULT_LOAD_CODE) / (1.0 + LOAD_STEP * load_code)"


@pytest.mark.parametrize("old, new", [
    (LOAD_LAW, "(1.0 + 2.0 * LOAD_STEP * DEFAULT_LOAD_CODE) / (1.0 + 2.0 * LOAD_STEP * load_code)"),
    (LOAD_LAW, "(1.0 - LOAD_STEP * DEFAULT_LOAD_CODE) / (1.0 - LOAD_STEP * load_code)"),
    (LOAD_LAW, "(1.0 + LOAD_STEP * load_code) / (1.0 + LOAD_STEP * DEFAULT_LOAD_CODE)"),
    ("localparam real DEFAULT_LOAD_CODE = 15.0;", "localparam real DEFAULT_LOAD_CODE = 0.0;"),
    ("load_code = 16.0 * ltrim4 + 8.0 * ltrim3 + 4.0 * ltrim2 + 2.0 * ltrim1 + 1.0 * ltrim0;",
     "load_code = 1.0 * ltrim4 + 8.0 * ltrim3 + 4.0 * ltrim2 + 2.0 * ltrim1 + 16.0 * ltrim0;"),
    ("GAIN_REF * load_scale * (core_current", "GAIN_REF * (core_current"),
    ("trim0, ltrim4, ltrim3, ltrim2, ltrim1, ltrim0}", "trim0}"),
    ("trim0, ltrim4, ltrim3,", "trim0, ltrim3,"),
    ("ltrim0, ltrim1, ltrim2, ltrim3, ltrim4, iref", "iref"),
])
def test_testbench_catches_faulty_load_trim(old, new, tmp_path):
    with pytest.raises(ModelError, match="model check failed") as error:
        run_model(DEFAULTS, tmp_path, {"load_code": 22}, model=faulty_model(tmp_path, old, new))
    print(new, "->", error.value)


# Tools

def test_missing_iverilog(tmp_path):
    with pytest.raises(ModelError, match="did not start"):
        run_model(DEFAULTS, tmp_path, iverilog=str(tmp_path / "no_iverilog"))


def test_missing_vvp(tmp_path):
    with pytest.raises(ModelError, match="did not start"):
        run_model(DEFAULTS, tmp_path, vvp=str(tmp_path / "no_vvp"))


@pytest.mark.parametrize("exit_code, text", [(1, None), (0, "")])
def test_simulator_exit_and_output(exit_code, text, tmp_path):
    simulator = tmp_path / "fake_vvp"
    (tmp_path / "output.txt").write_text(good_log() if text is None else text)
    simulator.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {exit_code}\n")
    simulator.chmod(0o755)
    with pytest.raises(ModelError):
        run_model(DEFAULTS, tmp_path, vvp=str(simulator))


def test_parameters_must_reach_testbench(tmp_path):
    # A log from other parameters than the ones asked for
    simulator = tmp_path / "fake_vvp"
    (tmp_path / "output.txt").write_text(good_log())
    simulator.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\n")
    simulator.chmod(0o755)
    assert run_model(DEFAULTS, tmp_path, vvp=str(simulator))["s21_db"] == 3.5
    with pytest.raises(ModelError, match="gain_ref = 5.7"):
        run_model({**DEFAULTS, "gain_ref": 11.4}, tmp_path, vvp=str(simulator))
    with pytest.raises(ModelError, match="load_step = 0.0157"):
        run_model({**DEFAULTS, "load_step": 0.033}, tmp_path, vvp=str(simulator))


# Log parser

def test_parser_reads_good_log():
    found, compression = parse_log(good_log())
    assert [found[name] for name in FIGURES] == [index + 0.5 for index in range(len(FIGURES))]
    assert [found[name] for name in PARAMETERS] == [DEFAULTS[name] for name in PARAMETERS]
    assert compression == [(-30.0, 15.0), (-28.0, 14.9), (-26.0, 14.8)]


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("s21_db = 3.5\n", ""), "no s21_db"),
    (lambda text: text.replace("load_31_s21_db = 15.5\n", ""), "no load_31_s21_db"),
    (lambda text: text.replace("load_0_s21_db = 13.5", "load_0_s21_db = 13.5x"), "13.5x"),
    (lambda text: text.replace("load_step = 0.0157\n", ""), "no load_step"),
    (lambda text: text.replace("pd_peak_v = 0.5\n", "pd_peak_v = 0.5\npd_peak_v = 0.5\n"), "second time"),
    (lambda text: text.replace("iip3_dbm = 4.5", "iip3_dbm = nan"), "iip3_dbm = nan"),
    (lambda text: text.replace("settle_ns = 2.5", "settle_ns = 1.2.3"), "1.2.3"),
    (lambda text: text.replace("compression -28.000 14.900000", "compression -28.000 x"), "compression gain"),
    (lambda text: text.replace("compression -28.000", "compression -31.000"), "do not rise"),
    (lambda text: text.replace("compression -28.000 14.900000\ncompression -26.000 14.800000\n", ""),
     "1 compression levels"),
    (lambda text: text.replace("model check passed", "model check failed: IIP3 -3.31 dBm"), "IIP3 -3.31"),
    (lambda text: text.replace("model check passed\n", ""), "model check passed"),
    (lambda text: "", "no pd_peak_v"),
])
def test_parser_rejects_garbled_log(garble, message):
    with pytest.raises(ModelError, match=message):
        parse_log(garble(good_log()))


# Command line

def test_command_prints_figures(tmp_path):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps({"gain_ref": 8.0, "a3": -250.0}))
    done = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path / "run"), "--parameters",
                           str(parameters), "--code", "15", "--load-code", "31"], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert list(lines) == list(FIGURES)
    changed = {**DEFAULTS, "gain_ref": 8.0}
    assert float(lines["s21_db"]) == pytest.approx(gain_db(15, parameters=changed, load_code=31), abs=0.01)
    assert float(lines["load_15_s21_db"]) == pytest.approx(gain_db(6, parameters=changed), abs=0.01)
    assert done.stdout.count("\ncompression ") == 15


def test_command_fails_on_zero_a3(tmp_path):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps({"a3": 0.0}))
    done = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path / "run"), "--parameters",
                           str(parameters)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "model check failed" in done.stderr


@pytest.mark.parametrize("option, value", [("--code", "6x"), ("--load-code", "12x"), ("--load-code", "-3")])
def test_command_fails_on_garbled_code(option, value, tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path / "run"), option, value],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "whole number" in done.stderr

# Real-number model tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "run_model.py"
sys.path.insert(0, str(ROOT / "model"))

from run_model import FIGURES, ModelError, parse_log, run_model  # noqa: E402

BACKOFF_DB = 12.0

GOOD_LOG = """iip3_dbm = -0.301028
s21_db = 14.962830
strong_tone_gain_db = 14.397665
pd_peak_v = 0
a1 = 2.8
a3 = -10
model check passed
lna_tb.sv:179: $finish called at 4000000000 (1fs)
"""


def formula_iip3(a1, a3):
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def formula_strong_gain(a1, a3):
    # At the backoff the cubic term is (A / A_ip3)^2 of the linear one, with the sign of a3
    ratio = 10 ** (-BACKOFF_DB / 10)
    return 20 * math.log10(2 * a1 * (1 + math.copysign(ratio, a3)))


def measured(a1, a3, folder):
    figures = run_model(a1, a3, folder)
    print(f"a1 = {a1}, a3 = {a3}:", ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return figures


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return measured(2.8, -10.0, tmp_path_factory.mktemp("reference"))


def faulty_model(folder, equation):
    source = (ROOT / "model" / "lna.sv").read_text()
    assert "assign rfout = pd ? 0.0 : A1 * x + A3 * x ** 3;" in source
    path = folder / "lna_faulty.sv"
    path.write_text(source.replace("pd ? 0.0 : A1 * x + A3 * x ** 3", equation))
    return path


# Known answers

def test_formula_helper():
    assert formula_iip3(2.8, -10.0) == pytest.approx(-0.2996, abs=1e-4)
    assert formula_strong_gain(2.8, -10.0) == pytest.approx(14.3977, abs=1e-4)


def test_reference_coefficients(reference):
    assert reference["iip3_dbm"] == pytest.approx(formula_iip3(2.8, -10.0), abs=0.05)
    assert reference["s21_db"] == pytest.approx(20 * math.log10(2 * 2.8), abs=0.01)
    assert reference["strong_tone_gain_db"] == pytest.approx(formula_strong_gain(2.8, -10.0), abs=1e-3)
    assert reference["pd_peak_v"] == 0.0


def test_doubled_a3_lowers_iip3_by_3_01_db(reference, tmp_path):
    doubled = measured(2.8, -20.0, tmp_path)
    assert doubled["iip3_dbm"] - reference["iip3_dbm"] == pytest.approx(-3.0103, abs=0.01)


def test_sign_of_a3_shows_only_in_strong_tone(reference, tmp_path):
    expanding = measured(2.8, 10.0, tmp_path)
    assert expanding["iip3_dbm"] == pytest.approx(reference["iip3_dbm"], abs=0.01)
    assert expanding["strong_tone_gain_db"] == pytest.approx(formula_strong_gain(2.8, 10.0), abs=1e-3)
    assert expanding["strong_tone_gain_db"] - reference["strong_tone_gain_db"] == pytest.approx(1.098, abs=0.01)


@pytest.mark.parametrize("first, second", [(2.0, 4.0), (4.0, 2.0)])
def test_unequal_a1_in_both_orders(first, second, tmp_path):
    # Reuse one folder, so a stale image or log would show
    for a1 in (first, second):
        figures = measured(a1, -10.0, tmp_path)
        assert figures["s21_db"] == pytest.approx(20 * math.log10(2 * a1), abs=0.01)
        assert figures["iip3_dbm"] == pytest.approx(formula_iip3(a1, -10.0), abs=0.05)


# Rejected coefficients

@pytest.mark.parametrize("a1, a3", [(2.8, 0.0), (0.0, -10.0), (-2.8, -10.0)])
def test_testbench_rejects_coefficients(a1, a3, tmp_path):
    with pytest.raises(ModelError, match="model check failed"):
        run_model(a1, a3, tmp_path)
    assert "model check failed" in (tmp_path / "model.log").read_text()


@pytest.mark.parametrize("a1, a3", [(math.nan, -10.0), (2.8, math.inf), ("2.8x", -10.0)])
def test_non_finite_coefficients(a1, a3, tmp_path):
    with pytest.raises(ModelError, match="not"):
        run_model(a1, a3, tmp_path)


# Faulty models

@pytest.mark.parametrize("equation", [
    "pd ? 0.0 : A1 * x - A3 * x ** 3",
    "pd ? 0.0 : A1 * x + 2.0 * A3 * x ** 3",
    "A1 * x + A3 * x ** 3",
])
def test_testbench_catches_faulty_model(equation, tmp_path):
    with pytest.raises(ModelError, match="model check failed") as error:
        run_model(2.8, -10.0, tmp_path, model=faulty_model(tmp_path, equation))
    print(equation, "->", error.value)


# Tools

def test_missing_iverilog(tmp_path):
    with pytest.raises(ModelError, match="did not start"):
        run_model(2.8, -10.0, tmp_path, iverilog=str(tmp_path / "no_iverilog"))


def test_missing_vvp(tmp_path):
    with pytest.raises(ModelError, match="did not start"):
        run_model(2.8, -10.0, tmp_path, vvp=str(tmp_path / "no_vvp"))


@pytest.mark.parametrize("exit_code, text", [(1, GOOD_LOG), (0, "")])
def test_simulator_exit_and_output(exit_code, text, tmp_path):
    simulator = tmp_path / "fake_vvp"
    (tmp_path / "output.txt").write_text(text)
    simulator.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {exit_code}\n")
    simulator.chmod(0o755)
    with pytest.raises(ModelError):
        run_model(2.8, -10.0, tmp_path, vvp=str(simulator))


def test_coefficients_must_reach_testbench(tmp_path):
    # A log from other coefficients than the ones asked for
    simulator = tmp_path / "fake_vvp"
    (tmp_path / "output.txt").write_text(GOOD_LOG)
    simulator.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\n")
    simulator.chmod(0o755)
    with pytest.raises(ModelError, match="a1 = 2.8"):
        run_model(5.6, -10.0, tmp_path, vvp=str(simulator))


# Log parser

def test_parser_reads_good_log():
    found = parse_log(GOOD_LOG)
    assert [found[name] for name in FIGURES] == [-0.301028, 14.96283, 14.397665, 0.0]
    assert (found["a1"], found["a3"]) == (2.8, -10.0)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("s21_db = 14.962830\n", ""), "no s21_db"),
    (lambda text: text.replace("pd_peak_v = 0\n", "pd_peak_v = 0\npd_peak_v = 0\n"), "second time"),
    (lambda text: text.replace("-0.301028", "nan"), "iip3_dbm = nan"),
    (lambda text: text.replace("14.397665", "1.2.3"), "1.2.3"),
    (lambda text: text.replace("model check passed", "model check failed: IIP3 -3.31 dBm"), "IIP3 -3.31"),
    (lambda text: text.replace("model check passed\n", ""), "model check passed"),
    (lambda text: "", "no iip3_dbm"),
])
def test_parser_rejects_garbled_log(garble, message):
    with pytest.raises(ModelError, match=message):
        parse_log(garble(GOOD_LOG))


# Command line

def test_command_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--a1", "2.8", "--a3", "-10", "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(lines) == list(FIGURES)
    assert float(lines["s21_db"]) == pytest.approx(20 * math.log10(5.6), abs=0.01)


def test_command_fails_on_zero_a3(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--a1", "2.8", "--a3", "0", "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "model check failed" in done.stderr

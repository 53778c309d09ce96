# Load-trim bench post script tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "load_trim.py"

_spec = importlib.util.spec_from_file_location("load_trim", SCRIPT)
load_trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(load_trim)


# Helpers

def log_text(values, extra=()):
    lines = ["Circuit: * LNA load trim", "trim_code = 6"]
    lines += [f"load trim code {code}: S21 {value!r} dB" for code, value in enumerate(values)]
    return "\n".join([*lines, *extra]) + "\n"


def falling(start=16.6, step=0.1):
    return [start - step * code for code in range(32)]


def with_line(code, reading):
    lines = log_text(falling()).splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"load trim code {code}:"))
    lines[index] = f"load trim code {code}: S21 {reading} dB"
    return "\n".join(lines) + "\n"


# Known answers

def test_even_steps():
    print("checking a sweep that falls by 0.1 dB a code")
    result = load_trim.figures(load_trim.read_sweep(log_text(falling())))
    assert result["step_max_db"] == pytest.approx(0.1)
    assert result["step_min_db"] == pytest.approx(0.1)
    assert result["range_db"] == pytest.approx(3.1)
    assert result["s21_default_db"] == pytest.approx(16.6 - 1.5)
    assert result["reach_high_db"] == pytest.approx(16.6 - 15.65)
    assert result["reach_low_db"] == pytest.approx(15.65 - 13.5)
    assert result["reach_db"] == pytest.approx(0.95)


def test_rising_sweep_gives_negative_steps():
    print("checking that a sweep that rises with the code reads as negative steps")
    result = load_trim.figures(falling(13.5, -0.1))
    assert result["step_min_db"] == pytest.approx(-0.1)
    assert result["step_max_db"] == pytest.approx(-0.1)
    assert result["reach_db"] < 0


def test_largest_step_in_both_orders():
    print("checking the largest and smallest step wherever they lie")
    for large, small in ((3, 20), (20, 3)):
        values = falling()
        for code in range(large + 1, 32):
            values[code] -= 0.15
        for code in range(small + 1, 32):
            values[code] += 0.08
        result = load_trim.figures(values)
        assert result["step_max_code"] == large
        assert result["step_max_db"] == pytest.approx(0.25)
        assert result["step_min_code"] == small
        assert result["step_min_db"] == pytest.approx(0.02)


def test_reach_takes_the_nearer_end_in_both_orders():
    print("checking the reach against each end of the range")
    high = load_trim.figures(falling(15.85, 0.1))
    assert high["reach_db"] == pytest.approx(0.2)
    low = load_trim.figures(falling(18.35, 0.1))
    assert low["reach_db"] == pytest.approx(15.65 - 15.25)
    assert load_trim.figures(falling(), target=16.0)["reach_db"] == pytest.approx(0.6)


def test_target_and_default_code():
    print("checking the target and the default code against the bench pins")
    assert load_trim.TARGET_S21_DB == pytest.approx(15.65)
    pins = (ROOT / "benches" / "lna_pins.inc").read_text()
    assert f".param load_code={load_trim.DEFAULT_CODE}\n" in pins
    package = (ROOT / "benches" / "package.sp").read_text()
    assert f"foreach package_load {load_trim.DEFAULT_CODE} 0 31\n" in package
    assert package.count("alterparam load_code=") == 2
    assert f"alterparam load_code={load_trim.DEFAULT_CODE}\n" in package


def test_lines_in_any_order():
    print("checking that the readings are placed by their code")
    values = falling()
    lines = [f"load trim code {code}: S21 {values[code]!r} dB" for code in reversed(range(32))]
    assert load_trim.read_sweep("\n".join(lines)) == pytest.approx(values)


# Missing and garbled input

@pytest.mark.parametrize("text, message", [
    (log_text(falling()[:31]), "no S21 reading at load codes [31]"),
    (log_text(falling(), ["load trim code 5: S21 14.0 dB"]), "code 5 is read twice"),
    (log_text(falling(), ["load trim code 32: S21 14.0 dB"]), "outside 0 to 31"),
    (with_line(7, ""), "line 10 is garbled"),
    (with_line(9, "15,7"), "line 12 is garbled"),
    (with_line(4, "-999"), "code 4 has no S21 reading"),
    (with_line(4, "nan"), "code 4 has no S21 reading"),
    (log_text(falling()).replace("code 2: S21", "code 2 S21"), "garbled"),
    ("", "no S21 reading at load codes"),
])
def test_bad_sweeps_fail(text, message):
    print(f"checking that a bad sweep fails: {message}")
    with pytest.raises(load_trim.LoadTrimError, match=message.replace("[", r"\[").replace("]", r"\]")):
        load_trim.read_sweep(text)


def test_script_fails_without_a_log(tmp_path):
    print("checking that the script fails on a folder without run.log")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_script_prints_figures(tmp_path):
    print("checking the printed figures of a whole run")
    (tmp_path / "run.log").write_text(log_text(falling()))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "step_max_db = 0.1\n" in result.stdout
    assert "reach_db = 0.95\n" in result.stdout

# Trim DAC step error tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dac_steps.py"
sys.path.insert(0, str(ROOT / "benches"))

from dac_steps import CODES, StepError, readings, step_errors, worst  # noqa: E402


def ideal(scale=3.2):
    # Core current in proportion to 25 + code units, as the DAC intends
    return [scale * (25 + code) / 25 for code in range(CODES)]


def log_text(currents, extra=()):
    lines = ["trim search holds code 6 at 1.8 V and 27 C", *extra]
    lines += [f"dac_ma_{code} = {current:.6g}" for code, current in enumerate(currents)]
    return "\n".join(lines) + "\n"


def run_post(folder, text):
    (folder / "run.log").write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    print(done.stdout, done.stderr)
    return done


# Known answers

def test_ideal_dac_has_no_step_error():
    errors = step_errors(ideal())
    print("ideal errors", errors)
    assert max(map(abs, errors)) == pytest.approx(0, abs=1e-12)


def test_half_step_high_at_one_code():
    # Ratio 0.80 + 0.032 * 9 + 0.016 at code 9 is half a step high
    currents = ideal()
    currents[9] = 3.2 * (0.80 + 0.032 * 9 + 0.016) / 0.80
    code, error = worst(step_errors(currents))
    assert (code, error) == (9, pytest.approx(0.5, abs=1e-9))


def test_compressed_top_code_reads_in_steps_not_ratio():
    # 2% low at code 15 is 0.0256 of ratio, so 0.8 of a 0.032 step
    currents = ideal()
    currents[15] *= 0.98
    errors = step_errors(currents)
    assert errors[15] == pytest.approx(-0.8, abs=1e-9)
    assert worst(errors) == (15, pytest.approx(0.8, abs=1e-9))


def test_code0_is_the_reference():
    # A code-0 current 1% high reads every other code 1% low, not code 0 high
    currents = ideal()
    currents[0] *= 1.01
    errors = step_errors(currents)
    assert errors[0] == 0
    assert errors[15] == pytest.approx((0.80 * (40 / 25) / 1.01 - 1.28) / 0.032, abs=1e-9)


@pytest.mark.parametrize("low, high", [(3, 12), (12, 3)])
def test_worst_of_unequal_errors_in_both_orders(low, high):
    # +0.3 step at one code and -0.45 at the other, so the negative one is the worst
    currents = ideal()
    currents[low] = 3.2 * (0.80 + 0.032 * low + 0.3 * 0.032) / 0.80
    currents[high] = 3.2 * (0.80 + 0.032 * high - 0.45 * 0.032) / 0.80
    assert worst(step_errors(currents)) == (high, pytest.approx(0.45, abs=1e-9))


def test_known_answer_through_the_command(tmp_path):
    currents = ideal()
    currents[15] *= 0.98
    done = run_post(tmp_path, log_text(currents))
    assert done.returncode == 0
    assert re.search(r"(?m)^step_error_lsb = 0\.800\d$", done.stdout)
    assert re.search(r"(?m)^step_error_code = 15$", done.stdout)


# Bad input

@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "no current for code 15"),
    (lambda lines: lines + ["dac_ma_3 = 3.5"], "second time"),
    (lambda lines: lines + ["dac_ma_16 = 3.5"], "not 0 to 15"),
    (lambda lines: lines + ["dac_ma_x = 3.5"], "not 0 to 15"),
    (lambda lines: [line.replace("dac_ma_4 = ", "dac_ma_4 = x") for line in lines], "where the code 4 current"),
    (lambda lines: [line.replace("dac_ma_5 = ", "dac_ma_5 = -") for line in lines], "current of -"),
    (lambda lines: [line.replace("dac_ma_0 = 3.2", "dac_ma_0 = 0") for line in lines], "current of 0"),
    (lambda lines: [line.replace("dac_ma_7 = ", "dac_ma_7 = nan") for line in lines], "where the code 7|current of nan"),
    (lambda lines: [], "no current for code 0"),
])
def test_garbled_readings_fail(change, message):
    lines = log_text(ideal()).splitlines()
    with pytest.raises(StepError, match=message):
        readings("\n".join(change(lines)))


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "step_error_lsb" not in done.stdout


def test_unset_folder_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_garbled_log_fails_through_the_command(tmp_path):
    done = run_post(tmp_path, log_text(ideal()).replace("dac_ma_11 = ", "dac_ma_11 = ?"))
    assert done.returncode != 0
    assert "step_error_lsb" not in done.stdout

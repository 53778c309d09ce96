# Stability post script tests

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stability.py"
CASES = ROOT / "tests" / "cases" / "stability"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
WRS2P_LABELS = "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"

# Load the script as a module
_spec = importlib.util.spec_from_file_location("stability", SCRIPT)
stability = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stability)


# Helpers

def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def write_s2p(path, frequencies, s11, s21, s12, s22, option="# Hz S RI R 50", scale=1.0):
    frequencies = np.asarray(frequencies, dtype=float)
    columns = [np.broadcast_to(np.asarray(value, dtype=complex), frequencies.shape) for value in (s11, s21, s12, s22)]
    lines = ["!2-port S-parameter file", "!Title: stability test case", option, WRS2P_LABELS]
    polar = " MA " in f" {option.upper()} "
    for index, frequency in enumerate(frequencies):
        numbers = [frequency / scale]
        for column in columns:
            value = column[index]
            if polar:
                numbers += [abs(value), np.degrees(np.angle(value))]
            else:
                numbers += [value.real, value.imag]
        lines.append(" " + "  ".join(f"{number: .12e}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_columns(path):
    text = Path(path).read_text().splitlines()
    assert "# Hz S RI R 50" in text
    rows = [[float(field) for field in line.split()] for line in text if line.strip() and line.strip()[0] not in "!#"]
    table = np.array(rows)
    return (
        table[:, 0],
        table[:, 1] + 1j * table[:, 2],
        table[:, 3] + 1j * table[:, 4],
        table[:, 5] + 1j * table[:, 6],
        table[:, 7] + 1j * table[:, 8],
    )


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_script(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def run_main(capsys, path):
    code = stability.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def assert_passed(code, output, k_expected, delta_expected):
    assert code == 0, output
    found = figures(output)
    assert set(found) == {"k_min", "delta_max"}
    assert found["k_min"] == pytest.approx(k_expected, rel=1e-5)
    assert found["delta_max"] == pytest.approx(delta_expected, rel=1e-5)


def assert_failed(code, output, error, path, fault):
    assert code != 0
    assert figures(output) == {}
    assert str(path) in error
    assert re.search(fault, error), error


# Known answers, worked by hand:
# stable set, Delta = 0.15 + 0.15j - 0.2, |Delta|^2 = 0.025,
# K = (1 - 0.25 - 0.18 + 0.025) / 0.4 = 1.4875
# potentially unstable set, Delta = 0.35 - 0.14j - 0.45, |Delta|^2 = 0.0296,
# K = (1 - 0.49 - 0.29 + 0.0296) / 0.9 = 0.2496 / 0.9
STABLE = dict(s11=0.5, s21=2.0, s12=0.1, s22=0.3 + 0.3j)
STABLE_K, STABLE_DELTA = 1.4875, 0.025 ** 0.5
POTENTIAL = dict(s11=0.7, s21=3.0, s12=0.15, s22=0.5 - 0.2j)
POTENTIAL_K, POTENTIAL_DELTA = 0.2496 / 0.9, 0.0296 ** 0.5

BAND = np.linspace(0.1e9, 10e9, 20)


def test_textbook_formula_matches_hand_values():
    assert rollett(**STABLE) == pytest.approx((STABLE_K, STABLE_DELTA), rel=1e-12)
    assert rollett(**POTENTIAL) == pytest.approx((POTENTIAL_K, POTENTIAL_DELTA), rel=1e-12)

    # Confirm a flipped sign inside Delta would change both figures
    for values in (STABLE, POTENTIAL):
        k, delta = rollett(**values)
        flipped = abs(values["s11"] * values["s22"] + values["s12"] * values["s21"])
        flipped_k = k + (flipped ** 2 - delta ** 2) / (2 * abs(values["s12"] * values["s21"]))
        assert abs(flipped - delta) > 0.1 * delta
        assert abs(flipped_k - k) > 0.1 * k


def test_stable_known_answer_through_signoff_dir(tmp_path):
    write_s2p(tmp_path / "lna.s2p", BAND, **STABLE)
    result = run_script(signoff_dir=tmp_path)
    print(result.stdout)
    assert_passed(result.returncode, result.stdout, STABLE_K, STABLE_DELTA)
    assert "worst K at 0.1 GHz" in result.stdout
    assert "worst |Delta| at 0.1 GHz" in result.stdout


def test_potentially_unstable_known_answer(tmp_path, capsys):
    path = write_s2p(tmp_path / "potential.s2p", BAND, **POTENTIAL)
    code, output, _ = run_main(capsys, path)
    assert_passed(code, output, POTENTIAL_K, POTENTIAL_DELTA)
    assert figures(output)["k_min"] < 1


def test_other_units_and_format(tmp_path, capsys):
    path = write_s2p(tmp_path / "ghz_ma.s2p", BAND, **POTENTIAL, option="# GHz S MA R 50", scale=1e9)
    code, output, _ = run_main(capsys, path)
    assert_passed(code, output, POTENTIAL_K, POTENTIAL_DELTA)


# Column and port order

def amplifier(frequencies):
    x = np.asarray(frequencies) / 10e9
    s11 = 0.7 * np.exp(-2.5j * x)
    s21 = (3 - 1.5 * x) * np.exp(-1j * (np.pi - 2 * x))
    s12 = (0.02 + 0.1 * x) * np.exp(1.2j * x)
    s22 = 0.5 * np.exp(-1j * (0.4 + 1.8 * x))
    return s11, s21, s12, s22


@pytest.mark.parametrize("variant", ["ports_exchanged", "transmission_exchanged"])
def test_port_order_invariance(tmp_path, variant):
    frequencies = np.linspace(0.1e9, 10e9, 60)
    s11, s21, s12, s22 = amplifier(frequencies)
    original = stability.evaluate(write_s2p(tmp_path / "original.s2p", frequencies, s11, s21, s12, s22))

    # Build the reordered file
    if variant == "ports_exchanged":
        columns = (s22, s12, s21, s11)
    else:
        columns = (s11, s12, s21, s22)
    assert not np.allclose(s21, s12) and not np.allclose(s11, s22)
    reordered = stability.evaluate(write_s2p(tmp_path / f"{variant}.s2p", frequencies, *columns))

    assert reordered.k_min == pytest.approx(original.k_min, rel=1e-12)
    assert reordered.delta_max == pytest.approx(original.delta_max, rel=1e-12)
    assert reordered.k_frequency == original.k_frequency
    assert reordered.delta_frequency == original.delta_frequency


def test_diagonal_read_from_touchstone_columns(tmp_path):
    values = dict(s11=0.1, s21=1.5 - 0.5j, s12=0.05j, s22=0.8)
    expected = rollett(**values)
    first, second, third, fourth = values["s11"], values["s21"], values["s12"], values["s22"]

    # Confirm every other pairing of the four columns gives other figures
    misreads = {
        "diagonal in columns 1 and 2": rollett(s11=first, s22=second, s21=third, s12=fourth),
        "diagonal in columns 1 and 3": rollett(s11=first, s22=third, s21=second, s12=fourth),
    }
    for name, (k, delta) in misreads.items():
        assert abs(k - expected[0]) > 0.05 * abs(expected[0]) or abs(delta - expected[1]) > 0.05 * expected[1], name

    result = stability.evaluate(write_s2p(tmp_path / "columns.s2p", BAND, **values))
    assert result.k_min == pytest.approx(expected[0], rel=1e-12)
    assert result.delta_max == pytest.approx(expected[1], rel=1e-12)


# Worst point

def worst_point_file(path, order):
    inside = np.linspace(0.1e9, 10e9, 25)
    mismatch = np.linspace(0.2, 0.8, 25)
    if order == "falling":
        mismatch = mismatch[::-1]

    # Surround the band with points worse than any inside
    low_k = dict(s11=0.95, s21=5.0, s12=0.2, s22=0.95)
    high_delta = dict(s11=0.9, s21=5.0, s12=0.2, s22=-0.9)
    outside = [(0.05e9, low_k), (0.08e9, high_delta), (11e9, low_k), (12e9, high_delta)]

    frequencies = np.concatenate(([0.05e9, 0.08e9], inside, [11e9, 12e9]))
    columns = {name: np.empty(len(frequencies), dtype=complex) for name in ("s11", "s21", "s12", "s22")}
    columns["s11"][2:-2] = mismatch
    columns["s21"][2:-2] = 2.0
    columns["s12"][2:-2] = 0.1
    columns["s22"][2:-2] = 0.3
    for frequency, values in outside:
        index = int(np.flatnonzero(frequencies == frequency)[0])
        for name, value in values.items():
            columns[name][index] = value

    k, delta = rollett(columns["s11"], columns["s21"], columns["s12"], columns["s22"])
    write_s2p(path, frequencies, **columns)
    return frequencies, k, delta


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_point_and_band_limits(tmp_path, capsys, order):
    path = tmp_path / f"{order}.s2p"
    frequencies, k, delta = worst_point_file(path, order)
    inside = slice(2, -2)
    assert k[:2].min() < k[inside].min() and k[-2:].min() < k[inside].min()
    assert delta[:2].max() > delta[inside].max() and delta[-2:].max() > delta[inside].max()

    code, output, _ = run_main(capsys, path)
    assert_passed(code, output, k[inside].min(), delta[inside].max())

    # Check the worst point sits at the expected end
    k_end, delta_end = ("10 GHz", "0.1 GHz") if order == "rising" else ("0.1 GHz", "10 GHz")
    assert f"worst K at {k_end}" in output
    assert f"worst |Delta| at {delta_end}" in output
    result = stability.evaluate(path)
    assert result.k_frequency == frequencies[inside][np.argmin(k[inside])]
    assert result.delta_frequency == frequencies[inside][np.argmax(delta[inside])]


@pytest.mark.parametrize(
    "frequencies, fault",
    [
        (np.linspace(0.2e9, 10e9, 20), "does not cover"),
        (np.linspace(0.1e9, 9e9, 20), "does not cover"),
        (np.concatenate(([0.05e9], np.linspace(0.1e9, 10e9, 9), [12e9])), "9 points inside the band"),
    ],
    ids=["low_edge_missing", "high_edge_missing", "nine_points"],
)
def test_band_faults(tmp_path, capsys, frequencies, fault):
    path = write_s2p(tmp_path / "band.s2p", frequencies, **STABLE)
    assert_failed(*run_main(capsys, path), path, fault)


def test_ten_points_are_enough(tmp_path, capsys):
    path = write_s2p(tmp_path / "ten.s2p", np.linspace(0.1e9, 10e9, 10), **STABLE)
    assert_passed(*run_main(capsys, path)[:2], STABLE_K, STABLE_DELTA)


# Files written by ngspice

def test_stored_ngspice_file(capsys):
    path = CASES / "gm_stage.s2p"
    frequencies, s11, s21, s12, s22 = read_columns(path)
    k, delta = rollett(s11, s21, s12, s22)

    code, output, _ = run_main(capsys, path)
    assert_passed(code, output, k.min(), delta.max())
    result = stability.evaluate(path)
    assert result.points == 100
    assert result.k_min == pytest.approx(k.min(), rel=1e-9)
    assert result.delta_max == pytest.approx(delta.max(), rel=1e-9)
    assert result.k_frequency == frequencies[np.argmin(k)]
    assert result.delta_frequency == frequencies[np.argmax(delta)]


def test_fresh_ngspice_run(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # Simulate the gm stage in its own folder
    shutil.copy(CASES / "gm_stage.cir", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    simulation = subprocess.run(
        [ngspice, "-b", "gm_stage.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    written = tmp_path / "lna.s2p"
    assert written.is_file(), simulation.stdout + simulation.stderr

    # Check the layout against the stored copy
    labels = [line for line in written.read_text().splitlines() if line.startswith("!freq")]
    assert [" ".join(line.split()) for line in labels] == [WRS2P_LABELS]
    fresh = read_columns(written)
    stored = read_columns(CASES / "gm_stage.s2p")
    for fresh_column, stored_column in zip(fresh, stored):
        assert np.allclose(fresh_column, stored_column, rtol=1e-6, atol=1e-9)

    # Confirm forward gain sits in the S21 columns
    _, _, s21, s12, _ = fresh
    assert np.all(np.abs(s21) > 1) and np.all(np.abs(s12) < 0.1)

    result = run_script(signoff_dir=tmp_path)
    print(result.stdout)
    k, delta = rollett(*fresh[1:])
    assert_passed(result.returncode, result.stdout, k.min(), delta.max())


# Faults

def test_missing_file(tmp_path):
    result = run_script(signoff_dir=tmp_path)
    assert_failed(result.returncode, result.stdout, result.stderr, tmp_path / "lna.s2p", "not found")


def test_signoff_dir_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = stability.main([])
    captured = capsys.readouterr()
    assert code != 0 and figures(captured.out) == {}
    assert "SIGNOFF_DIR" in captured.err


def damaged_file(tmp_path, name, damage):
    path = write_s2p(tmp_path / f"{name}.s2p", BAND, **STABLE)
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_field(row, column, text):
    def damage(lines):
        fields = lines[4 + row].split()
        fields[column] = text
        lines[4 + row] = "  ".join(fields)

    return damage


def truncate_row(row, keep):
    def damage(lines):
        lines[4 + row] = "  ".join(lines[4 + row].split()[:keep])

    return damage


def move_row_to_end(row):
    def damage(lines):
        lines.append(lines.pop(4 + row))

    return damage


def delete_lines(*numbers):
    def damage(lines):
        for number in sorted(numbers, reverse=True):
            del lines[number]

    return damage


def replace_line(number, text):
    def damage(lines):
        lines[number] = text

    return damage


DAMAGES = {
    "text_in_column": (replace_field(5, 3, "abc"), r"line 10 holds 'abc'"),
    "truncated_row": (truncate_row(5, 5), r"line 10 holds 5 numbers"),
    "truncated_last_row": (truncate_row(19, 3), r"line 24 holds 3 numbers"),
    "nan_value": (replace_field(5, 1, "nan"), r"NaN or infinite value at 2\.705 GHz"),
    "infinite_value": (replace_field(7, 8, "-inf"), r"NaN or infinite value at 3\.747 GHz"),
    "frequency_backwards": (move_row_to_end(3), r"line 24 does not raise the frequency"),
    "header_only": (delete_lines(*range(4, 24)), r"no data rows"),
    "option_line_missing": (delete_lines(2), r"0 option lines"),
    "reference_75_ohm": (replace_line(2, "# Hz S RI R 75"), r"75 ohm"),
    "y_parameters": (replace_line(2, "# Hz Y RI R 50"), r"Y-parameters"),
}


@pytest.mark.parametrize("name", DAMAGES)
def test_damaged_file(tmp_path, capsys, name):
    damage, fault = DAMAGES[name]
    path = damaged_file(tmp_path, name, damage)
    assert_failed(*run_main(capsys, path), path, fault)


@pytest.mark.parametrize("name", ["text_in_column", "nan_value"])
def test_damaged_file_exit_code(tmp_path, name):
    damage, fault = DAMAGES[name]
    path = damaged_file(tmp_path, name, damage)
    result = run_script(path)
    assert_failed(result.returncode, result.stdout, result.stderr, path, fault)

# Datasheet plot tests

import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plot_datasheet.py"
CASE = ROOT / "tests" / "cases" / "datasheet"

# Load the script as a module
_spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

SYNTHETIC = {"a1": 2.8, "a3": -10.0, "a5": 0.0}

# Hand values of the synthetic cubic:
# IIP3 where A^2 = (4/3) 2.8 / 10 = 0.37333 V^2, so 0.37333 / 400 ohm = 0.93333 mW
# OIP3 from 2.8 A = 1.71083 V into 50 ohm, (1.71083^2 / 100) W = 29.2693 mW
IIP3_DBM = 10 * math.log10(0.93333333)
OIP3_DBM = 10 * math.log10(29.269333)


# Helpers

def write_s2p(path, frequencies, s11, s21, s12, s22):
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for frequency in frequencies:
        numbers = [frequency]
        for value in (s11, s21, s12, s22):
            numbers += [complex(value).real, complex(value).imag]
        lines.append(" ".join(f"{number: .9e}" for number in numbers))
    path.write_text("\n".join(lines) + "\n")


def write_pairs(path, scale, *vectors):
    rows = []
    for index, point in enumerate(scale):
        rows.append(" ".join(f"{value: .10e}" for vector in vectors for value in (point, vector[index])))
    path.write_text("\n".join(rows) + "\n")


def write_trim_log(folder, corner, iref_scale, currents, code, seed="none"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"trim tester: corner {corner}, 1.8 V, 27 C, iref_scale {iref_scale:g}, seed {seed}"]
    lines += [f"code {index}: {current:.4f} mA" for index, current in enumerate(currents)]
    lines += [f"search at 1.8 V and 27 C ended on code {code}, {currents[code]:.4f} mA", f"trim_code = {code}"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder / "command.log"


def trim_currents(scale):
    return [3.2 * scale * (1 + 0.04 * code) for code in range(16)]


def make_runs(root, corners=("tt", "ff_cold")):
    # Write a spec folder and a design folder holding every file the plots read
    spec = root / "spec"
    design = root / "datasheet"
    for position, corner in enumerate(corners):
        s21 = 6.0 + position
        s11 = 0.2 + 0.05 * position
        folder = spec / "s_params" / corner
        folder.mkdir(parents=True)
        write_s2p(folder / "lna.s2p", np.geomspace(0.1e9, 10e9, 40), s11, s21, 0.01, 0.3)
        write_s2p(folder / "lna_band.s2p", np.linspace(2.40e9, 2.48e9, 41), s11, s21, 0.01, 0.3)
        (folder / "run.log").write_text(f"s21_db              =  {20 * math.log10(s21):.6e}\n"
                                        f"s11_db              =  {20 * math.log10(s11):.6e} at=  2.4e+09\n")
        worst = plots.stability.evaluate(folder / "lna.s2p")
        (folder / "post.log").write_text(f"k_min = {worst.k_min:.6g}\ndelta_max = {worst.delta_max:.6g}\n")

        folder = spec / "package" / corner
        folder.mkdir(parents=True)
        sweeps = {"low": np.geomspace(0.1e9, 0.3e9, 20)[:-1], "mid": np.geomspace(0.3e9, 3e9, 201)[:-1],
                  "high": np.geomspace(3e9, 10.2e9, 22)}
        for load in plots.package.LOAD_CODES:
            for index in range(len(plots.package.CASES)):
                for piece, frequencies in sweeps.items():
                    write_s2p(folder / f"package_load{load}_{index}_{piece}.s2p", frequencies, s11, s21 * 0.8,
                              0.01 * (2 if (index, load) == (5, 0) else 1), 0.3)
        k_least = min(plots.package.stability_figures(*plots.package.read_sweep(folder, load, index))[0].min()
                      for load in plots.package.LOAD_CODES for index in range(len(plots.package.CASES)))
        (folder / "post.log").write_text(f"k_min = {k_least:.6g}\n")

        folder = spec / "noise" / corner
        folder.mkdir(parents=True)
        frequency = np.linspace(2.40e9, 2.48e9, 17)
        factor = 1.6 + 0.1 * position + 0.01 * np.arange(17)
        write_pairs(folder / "noise_figure.txt", frequency, factor)
        (folder / "run.log").write_text(f"nf_db = {10 * math.log10(factor.max()):.10e}\n")

        folder = spec / "power_up" / corner
        folder.mkdir(parents=True)
        time = np.linspace(0, 1.2e-6, 1201)
        pd = np.where(time < 100e-9, 1.8, 0.0)
        core = 4e-3 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 100e-9))
        write_pairs(folder / "power_up.txt", time, core, pd)
        (folder / "run.log").write_text("pd_edge             =  1.000000e-07\nsettle_ns = 3.9e+02\n")

        for scale in (0.8, 1.0, 1.2):
            write_trim_log(spec / "trim" / f"{corner}_iref_scale_{scale:.1f}_temp_27_vdd_1.8", corner, scale,
                           trim_currents(scale), 6)

        for scale in (0.8, 1.2):
            folder = spec / "load_trim" / f"{corner}_iref_scale_{scale:.1f}_temp_27_vdd_1.8"
            folder.mkdir(parents=True)
            s21 = [17.0 + position - 0.11 * code - 0.01 * scale for code in range(32)]
            (folder / "run.log").write_text("".join(f"load trim code {code}: S21 {value:.6f} dB\n"
                                                    for code, value in enumerate(s21)))
            (folder / "post.log").write_text(f"s21_code0_db = {s21[0]:.6g}\n")

        folder = design / f"bias_sweep_{corner}" / "spec" / "bias_sweep" / corner
        folder.mkdir(parents=True)
        temperature = np.arange(-40, 90, 5.0)
        supply = np.linspace(1.7, 1.9, 21)
        (folder / "bias_temperature.txt").write_text(
            " bias_temperatures bias_temperature_current\n"
            + "".join(f" {value: .10e}  {4e-3 + (1 + position) * 1e-6 * value: .10e}\n" for value in temperature))
        (folder / "bias_supply.txt").write_text(
            " bias_supplies     bias_supply_current\n"
            + "".join(f" {value: .10e}  {4e-3 + (1 + position) * 1e-4 * (value - 1.8): .10e}\n" for value in supply))
        (folder / "run.log").write_text("trim_current_ma = 4.0\n")

    linearity = spec / "linearity"
    for corner in corners:
        shutil.copytree(CASE / "linearity" / "tt", linearity / corner)
        fit = json.loads((linearity / corner / "fit.json").read_text())
        fit["corner"] = corner
        (linearity / corner / "fit.json").write_text(json.dumps(fit))
    return spec, design


def run_main(capsys, spec, design, out, *extra, corners="tt,ff_cold"):
    code = plots.main(["--spec", str(spec), "--design", str(design), "--out", str(out), "--corners", corners,
                       *extra])
    captured = capsys.readouterr()
    print(captured.out)
    print(captured.err)
    return code, captured.out, captured.err


@pytest.fixture
def runs(tmp_path):
    spec, design = make_runs(tmp_path)
    return spec, design, tmp_path / "doc"


# Stability known answers

def test_mu_of_an_isolating_match():
    # S11 = S22 = 0 leaves mu = 1 / |S12 S21| = 1 / 0.4
    s = np.array([[[0, 0.1], [4, 0]]], dtype=complex)
    assert plots.edwards_mu(s)[0] == pytest.approx(2.5, rel=1e-12)


def test_mu_hand_value_with_delta():
    # Delta = 0.3j - 0.2, Delta conj(S11) = 0.18 + 0.12j, |0.32 - 0.12j| = 0.341760
    # mu = 0.64 / 0.541760, against 0.720 without the conjugate and 1.1347 with the ports swapped
    s = np.array([[[0.6j, 0.1], [2, 0.5]]], dtype=complex)
    assert plots.edwards_mu(s)[0] == pytest.approx(0.64 / (math.sqrt(0.1168) + 0.2), abs=1e-9)
    assert plots.edwards_mu(s)[0] == pytest.approx(1.18134, abs=1e-4)
    swapped = np.array([[[0.5, 2], [0.1, 0.6j]]], dtype=complex)
    assert plots.edwards_mu(swapped)[0] == pytest.approx(1.1347, abs=1e-4)
    assert plots.stability.delta_magnitude(s)[0] == pytest.approx(math.sqrt(0.13), rel=1e-12)


def test_mu_above_one_exactly_where_k_and_delta_say_stable():
    # mu > 1 is the one-figure test for K > 1 with |delta| < 1
    rng = np.random.default_rng(7)
    s = (rng.uniform(0, 0.9, (400, 2, 2)) * np.exp(2j * np.pi * rng.uniform(size=(400, 2, 2))))
    s[:, 1, 0] *= 4
    delta = plots.stability.delta_magnitude(s)
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta**2) / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))
    mu = plots.edwards_mu(s)
    clear = np.abs(mu - 1) > 1e-6
    assert np.any(mu[clear] > 1) and np.any(mu[clear] < 1)
    assert np.array_equal((mu > 1)[clear], ((k > 1) & (delta < 1))[clear])


# Linearity known answers

def test_power_conversions():
    assert plots.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert plots.source_amplitude(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert plots.output_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


def test_intercept_of_the_synthetic_cubic():
    iip3, oip3 = plots.intercept(SYNTHETIC)
    assert iip3 == pytest.approx(IIP3_DBM, abs=1e-4)
    assert oip3 == pytest.approx(OIP3_DBM, abs=1e-4)
    assert iip3 == pytest.approx(-0.2996, abs=1e-3)

    # An expanding cubic of the same size has the same intercept
    assert plots.intercept({**SYNTHETIC, "a3": 10.0}) == pytest.approx((iip3, oip3), abs=1e-9)


def test_construction_lines_at_minus_30_dbm():
    # At 0.02 V, a1 x = 0.056 V gives -15.036 dBm and (3/4) 10 x^3 = 60 uV gives -74.437 dBm
    linear, third = plots.construction_lines(SYNTHETIC, np.array([-30.0, IIP3_DBM]))
    assert linear[0] == pytest.approx(10 * math.log10(0.056**2 / 100 / 1e-3), abs=1e-6)
    assert linear[0] == pytest.approx(-15.036, abs=1e-3)
    assert third[0] == pytest.approx(-74.437, abs=1e-3)

    # Both lines meet at the intercept with slopes 1 and 3
    assert linear[1] == pytest.approx(OIP3_DBM, abs=1e-4)
    assert third[1] == pytest.approx(OIP3_DBM, abs=1e-4)
    assert (linear[1] - linear[0]) * 3 == pytest.approx(third[1] - third[0], abs=1e-6)


def test_model_fundamental_compresses_with_negative_a3():
    assert plots.model_fundamental(SYNTHETIC, 0.2) == pytest.approx(0.5, abs=1e-12)
    assert plots.model_fundamental({**SYNTHETIC, "a5": 8.0}, 0.2) == pytest.approx(0.5 + 5 * 0.2**5, abs=1e-12)


def test_synthetic_case_is_what_its_generator_writes(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    done = subprocess.run([sys.executable, str(folder / "make_case.py")], capture_output=True, text=True,
                          timeout=60)
    print(done.stdout)
    assert done.returncode == 0
    for name in ("sweep.csv", "fit.json"):
        assert (folder / "linearity" / "tt" / name).read_text() == (CASE / "linearity" / "tt" / name).read_text()
    fit = json.loads((CASE / "linearity" / "tt" / "fit.json").read_text())
    assert fit["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=1e-3)
    points = plots.read_sweep(CASE / "linearity" / "tt" / "sweep.csv")
    assert len(points["staircase"]) == 6 and points["staircase"][-1, 0] == -30.0

    # The 1 dB compression point lies 1 dB under the a1 term
    x = plots.source_amplitude(fit["p1db_dbm"])
    assert 20 * math.log10(plots.model_fundamental(fit, x) / (2.8 * x)) == pytest.approx(-1.0, abs=1e-3)


# Trim logs

def test_trim_log_reading(tmp_path):
    currents = trim_currents(0.8)
    path = write_trim_log(tmp_path / "tt_iref_scale_0.8", "tt", 0.8, currents, 13)
    curve, seed = plots.read_trim_log(path)
    assert (curve.corner, curve.iref_scale, curve.code, seed) == ("tt", 0.8, 13, "none")
    assert curve.currents_ma == pytest.approx(np.round(currents, 4), abs=1e-9)
    assert curve.currents_ma[15] > curve.currents_ma[0]


def test_trim_runs_leave_out_samples_and_order_corners(tmp_path):
    folder = tmp_path / "trim"
    for corner in ("ff_cold", "tt"):
        for scale in (1.2, 0.8):
            write_trim_log(folder / f"{corner}_iref_scale_{scale}", corner, scale, trim_currents(scale), 3)
    write_trim_log(folder / "tt", "tt", 1.0, trim_currents(1.0), 6)
    write_trim_log(folder / "tt_iref_scale_1.0", "tt", 1.0, trim_currents(1.0), 6)
    write_trim_log(folder / "tt_iref_scale_1.0_sample_1", "tt", 1.0, trim_currents(1.1), 5, seed="1")
    curves = plots.read_trim_runs(folder, ["tt", "ff_cold"])
    assert [(curve.corner, curve.iref_scale) for curve in curves] == [
        ("tt", 0.8), ("tt", 1.0), ("tt", 1.2), ("ff_cold", 0.8), ("ff_cold", 1.2)]


@pytest.mark.parametrize("change, fault", [
    (lambda text: text.replace("code 7: ", "code 77: "), "codes 0 to 15"),
    (lambda text: text.replace("code 7: 4.0960 mA\n", ""), "no reading for code 7"),
    (lambda text: text.replace("code 8: ", "code 7: "), "code 7 twice"),
    (lambda text: text.replace("code 3: 3.5840", "code 3: 3.58x0"), "where a number belongs"),
    (lambda text: text.replace("code 3: 3.5840", "code 3: nan"), "not a finite number"),
    (lambda text: text.replace("code 3: 3.5840", "code 3: -3.5840"), "-3.584 mA at code 3"),
    (lambda text: text.replace("trim tester: ", "tester: "), "no trim tester line"),
    (lambda text: text.replace("ended on code", "stopped on code"), "0 search results"),
    (lambda text: "", "no trim tester line"),
])
def test_garbled_trim_log_fails(tmp_path, change, fault):
    path = write_trim_log(tmp_path / "tt", "tt", 1.0, trim_currents(1.0), 6)
    path.write_text(change(path.read_text()))
    with pytest.raises(plots.PlotError, match=fault):
        plots.read_trim_log(path)


def test_trim_runs_fail_on_a_missing_corner_or_disagreeing_repeat(tmp_path):
    folder = tmp_path / "trim"
    write_trim_log(folder / "tt", "tt", 1.0, trim_currents(1.0), 6)
    with pytest.raises(plots.PlotError, match="no trim run at corner ff_cold"):
        plots.read_trim_runs(folder, ["tt", "ff_cold"])
    write_trim_log(folder / "tt_iref_scale_1.0", "tt", 1.0, trim_currents(1.01), 6)
    with pytest.raises(plots.PlotError, match="different readings"):
        plots.read_trim_runs(folder, ["tt"])
    with pytest.raises(plots.PlotError, match="is missing"):
        plots.read_trim_runs(tmp_path / "nothing", ["tt"])


# Data files

def test_wrdata_pairs_and_header(tmp_path):
    path = tmp_path / "pairs.txt"
    write_pairs(path, [1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0])
    scale, (first, second) = plots.read_table(path, 2)
    assert list(scale) == [1, 2, 3] and list(first) == [4, 5, 6] and list(second) == [7, 8, 9]

    path.write_text(" 1.0 4.0 1.0 7.0\n 2.0 5.0 2.5 8.0\n")
    with pytest.raises(plots.PlotError, match="different scales"):
        plots.read_table(path, 2)
    path.write_text(" 2.0 4.0\n 1.0 5.0\n")
    with pytest.raises(plots.PlotError, match="does not raise"):
        plots.read_table(path, 1)
    path.write_text(" x y\n 1.0 4.0\n 2.0 5.0\n")
    with pytest.raises(plots.PlotError, match="begins with 'x y'"):
        plots.read_table(path, 1, ["bias_supplies", "bias_supply_current"])
    path.write_text(" 1.0 4.0\n 2.0\n")
    with pytest.raises(plots.PlotError, match="row 2 holds 1 numbers"):
        plots.read_table(path, 1)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_table(tmp_path / "absent.txt", 1)


def test_run_source_reads_the_report(tmp_path):
    spec = tmp_path / "lna" / "spec"
    spec.mkdir(parents=True)
    assert plots.run_source(spec).command == "command not recorded"
    assert plots.run_source(spec, "signoff sim x").command == "signoff sim x"

    (tmp_path / "lna" / "report.json").write_text(json.dumps({"name": "lna", "verdict": "OPEN"}))
    source = plots.run_source(spec)
    assert (source.command, source.date) == ("signoff run signoff/lna.toml", "")
    assert source.footnote("noise").startswith("noise: signoff run signoff/lna.toml, run folder ")

    (tmp_path / "lna" / "report.json").write_text(json.dumps({"name": "lna", "date": "2026-12-22 21:51"}))
    assert plots.run_source(spec).footnote("noise").endswith(", 2026-12-22 21:51")

    (tmp_path / "lna" / "report.json").write_text("{\"name\": ")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.run_source(spec)


# Whole runs

def test_every_plot_from_complete_runs(runs, capsys):
    spec, design, out = runs
    code, output, _ = run_main(capsys, spec, design, out)
    assert code == 0
    assert "drew 7 plots" in output
    assert "IIP3 -0.30 dBm where the lines cross" in output
    assert "the sweeps are the same" not in output
    for name in plots.PLOTS:
        picture = image.imread(out / f"datasheet_{name}.png")
        assert picture.shape[:2] == (420, 640)


@pytest.mark.parametrize("order", [1, -1])
def test_nf_cross_check_takes_the_worst_point_in_either_order(runs, capsys, order):
    spec, design, out = runs
    path = spec / "noise" / "tt" / "noise_figure.txt"
    scale, (factor,) = plots.read_table(path, 1)
    write_pairs(path, scale, factor[::order])
    code, output, _ = run_main(capsys, spec, design, out, "--only", "sparams")
    assert code == 0
    assert f"NF at most {10 * math.log10(factor.max()):.2f} dB" in output


def edit(path, old, new):
    text = path.read_text()
    assert old in text, path
    path.write_text(text.replace(old, new, 1))


def double_amplitude(spec):
    path = spec / "linearity" / "tt" / "sweep.csv"
    lines = path.read_text().splitlines()
    fields = lines[3].split(",")
    fields[2] = f"{2 * float(fields[2]):.9e}"
    lines[3] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("plot, damage, fault", [
    ("sparams", lambda spec, design: (spec / "s_params" / "tt" / "lna_band.s2p").unlink(), "lna_band.s2p is missing"),
    ("sparams", lambda spec, design: edit(spec / "noise" / "tt" / "run.log", "nf_db = 2", "nf_db = 3"),
     "but the run printed nf_db"),
    ("sparams", lambda spec, design: write_pairs(spec / "noise" / "tt" / "noise_figure.txt", [2.40e9, 2.48e9],
                                                 [0.9, 1.2]), "noise factor below 1"),
    ("sparams", lambda spec, design: edit(spec / "s_params" / "tt" / "run.log", "s21_db ", "s21_db = 1\ns21_db "),
     "prints s21_db 2 times"),
    ("stability", lambda spec, design: (spec / "s_params" / "tt" / "post.log").unlink(), "post.log is missing"),
    ("stability", lambda spec, design: edit(spec / "s_params" / "ff_cold" / "post.log", "k_min = ", "k_min = 1"),
     "k_min"),
    ("linearity", lambda spec, design: (spec / "linearity" / "ff_cold" / "fit.json").unlink(),
     "ff_cold/fit.json is missing"),
    ("linearity", lambda spec, design: edit(spec / "linearity" / "tt" / "fit.json", '"a1": 2.8', '"a1": 5.6'),
     "misses its staircase points by up to 6.0"),
    ("linearity", lambda spec, design: edit(spec / "linearity" / "tt" / "fit.json", '"a3": -10.0', '"a3": "x"'),
     "a3 = 'x'"),
    ("linearity", lambda spec, design: edit(spec / "linearity" / "tt" / "fit.json", '"tt"', '"ss_hot"'),
     "of corner 'ss_hot'"),
    ("linearity", lambda spec, design: double_amplitude(spec), "which is -29.979 dBm"),
    ("linearity", lambda spec, design: edit(spec / "linearity" / "tt" / "fit.json", '"top_level_dbm": -30',
                                            '"top_level_dbm": -28'), "staircase of sweep.csv ends at -30 dBm"),
    ("linearity", lambda spec, design: edit(spec / "linearity" / "tt" / "sweep.csv", "staircase,-36", "stair,-36"),
     "kind 'stair'"),
    ("linearity", lambda spec, design: edit(spec / "linearity" / "tt" / "sweep.csv", "kind,", "type,"),
     "begins with"),
    ("bias", lambda spec, design: shutil.rmtree(spec / "trim" / "ff_cold_iref_scale_0.8_temp_27_vdd_1.8")
     or shutil.rmtree(spec / "trim" / "ff_cold_iref_scale_1.0_temp_27_vdd_1.8")
     or shutil.rmtree(spec / "trim" / "ff_cold_iref_scale_1.2_temp_27_vdd_1.8"), "no trim run at corner ff_cold"),
    ("bias", lambda spec, design: (design / "bias_sweep_ff_cold" / "spec" / "bias_sweep" / "ff_cold"
                                   / "bias_supply.txt").unlink(), "bias_supply.txt is missing"),
    ("bias", lambda spec, design: edit(design / "bias_sweep_tt" / "spec" / "bias_sweep" / "tt" / "run.log",
                                       "4.0", "3.9"), "trim search printed 3.9000 mA"),
    ("load_trim", lambda spec, design: shutil.rmtree(spec / "load_trim" / "ff_cold_iref_scale_0.8_temp_27_vdd_1.8")
     or shutil.rmtree(spec / "load_trim" / "ff_cold_iref_scale_1.2_temp_27_vdd_1.8"), "no load_trim run at corner ff_cold"),
    ("load_trim", lambda spec, design: edit(spec / "load_trim" / "tt_iref_scale_0.8_temp_27_vdd_1.8" / "run.log",
                                            "code 7: S21", "code 7 S21"), "line 8 is garbled"),
    ("load_trim", lambda spec, design: edit(spec / "load_trim" / "tt_iref_scale_1.2_temp_27_vdd_1.8" / "post.log",
                                            "s21_code0_db = ", "s21_code0_db = 1"), "but its post printed"),
    ("power_up", lambda spec, design: edit(spec / "power_up" / "tt" / "run.log", "1.000000e-07", "1.100000e-07"),
     "printed pd_edge = 110.0 ns"),
    ("power_up", lambda spec, design: edit(spec / "power_up" / "tt" / "power_up.txt", "e-", "x-"),
     "where a number belongs"),
])
def test_missing_or_garbled_input_fails(runs, capsys, plot, damage, fault):
    spec, design, out = runs
    damage(spec, design)
    other = "power_up" if plot != "power_up" else "stability"
    code, _, error = run_main(capsys, spec, design, out, "--only", f"{plot},{other}")
    assert code == 1
    assert f"{plot} failed: " in error and fault in error
    assert "1 of 2 plots failed" in error
    assert not (out / f"datasheet_{plot}.png").exists()
    assert (out / f"datasheet_{other}.png").exists()


def test_commands_of_the_run_folders(runs, capsys):
    spec, design, out = runs
    code, output, _ = run_main(capsys, spec, design, out, "--only", "linearity", "--spec-command", "signoff sim x")
    assert code == 0
    assert f"linearity folder {spec / 'linearity'} from signoff sim x" in output
    assert f"design folder {design} from signoff sim benches/design/datasheet.toml bias_sweep" in output

    # A linearity folder elsewhere has its own command
    code, output, _ = run_main(capsys, spec, design, out, "--only", "linearity", "--linearity", str(CASE / "linearity"),
                               corners="tt")
    assert code == 0
    assert "linearity folder tests/cases/datasheet/linearity from command not recorded" in output


def test_coinciding_sweeps_share_a_label(runs, capsys):
    spec, design, out = runs
    for name in ("bias_temperature.txt", "bias_supply.txt"):
        shutil.copy(design / "bias_sweep_tt" / "spec" / "bias_sweep" / "tt" / name,
                    design / "bias_sweep_ff_cold" / "spec" / "bias_sweep" / "ff_cold" / name)
    code, output, _ = run_main(capsys, spec, design, out, "--only", "bias")
    assert code == 0
    assert "ff_cold: the sweeps are the same as at tt" in output


def test_touchstone_without_option_line_fails_both_plots(runs, capsys):
    spec, design, out = runs
    edit(spec / "s_params" / "tt" / "lna.s2p", "# Hz S RI R 50", "")
    code, _, error = run_main(capsys, spec, design, out, "--only", "sparams,stability")
    assert code == 1
    assert "sparams failed: " in error and "stability failed: " in error and "option lines" in error
    assert "2 of 2 plots failed (sparams, stability)" in error


def test_missing_run_folders_fail_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--spec", str(tmp_path / "spec"), "--design",
                           str(tmp_path / "design"), "--out", str(tmp_path / "doc")],
                          capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "7 of 7 plots failed" in done.stderr
    assert not (tmp_path / "doc").exists() or not any((tmp_path / "doc").iterdir())


def test_unknown_plot_is_refused(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--only", "noise", "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert "unknown plot noise" in done.stderr

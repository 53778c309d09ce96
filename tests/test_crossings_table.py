# Crossing tables from signoff sim logs

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "design"))

from crossings_table import CrossingError, RowResult, figure_range, main, read_log  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"
BENCHES = "s_params noise trim power_up function"


def copy_logs(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(CASES / "logs", folder)
    return folder


def edit(folder, bench, old, new):
    path = folder / f"ff_hot_plow_{bench}.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run(folder, page):
    status = main(["crossings_table.py", str(CONFIG), BENCHES, str(folder), str(page)])
    print(f"crossing tables from {folder.name}: exit {status}")
    return status


# Known logs

def test_known_logs_give_known_table(tmp_path):
    page = tmp_path / "crossings.rst"
    assert run(CASES / "logs", page) == 0
    text = page.read_text()
    assert (CASES / "ff_hot_plow_table.rst").read_text() in text
    assert "- s21 at ff_hot_plow: 10.6 dB against at least 11 dB, missed by 0.4 dB." in text
    assert "- supply_current at ff_hot_plow: 13.3 mA against at most 13 mA, missed by 0.3 mA, a limit of the typical corner only." in text
    assert "Every run gave its figures." in text
    assert "at most 0 (own row, typical only)" in text
    assert "from the schematic of lna_bias, lna_core and lna_sf" in text
    assert "signoff sim benches/design/crossings.toml s_params --corner ff_hot_plow" in text


@pytest.mark.parametrize("limits, value, miss", [("at least 11", 10.6, 0.4), ("at most -7", -6.5, 0.5),
                                                 ("at least 3.84, at most 4.16", 4.2, 0.04),
                                                 ("at least 3.84, at most 4.16", 3.8, 0.04),
                                                 ("at most 1000", 400, -600)])
def test_miss_against_each_limit(limits, value, miss):
    assert RowResult("row", "missed", value, "", limits).miss() == pytest.approx(miss)


def test_range_in_both_orders():
    text = (CASES / "logs" / "ff_hot_plow_trim.log").read_text()
    lines = text.splitlines()
    swapped = "\n".join([lines[0], lines[3], lines[2], lines[1], *lines[4:]])
    for order in (text, swapped):
        log = read_log(order, "trim", "ff_hot_plow")
        assert figure_range(log.values("trim_code")) == "1 to 14"
        assert figure_range(log.values("core_current_ma")) == "3.9012 to 4.05"
        assert log.points["corner"]["core_current_ma"] == [3.9012]


def test_mismatch_range_is_read():
    log = read_log("$ signoff sim x\ntrim ff_hot_plow iref_scale=0.8 mismatch: core_current_ma=3.9552..4.0402(sigma 0.0287), "
                   "trim_code=13..15(sigma 0.675)\nNot a sign-off. Schematic of lna_core\nexit code 0\n", "trim", "ff_hot_plow")
    assert log.points == {"iref_scale=0.8 mismatch": {"core_current_ma": [3.9552, 4.0402], "trim_code": [13, 15]}}


# Garbled or missing input

@pytest.mark.parametrize("bench, old, new, message", [
    ("noise", "nf_db=3.44", "nf_db=3.4.4", "garbled number"),
    ("noise", "nf_db=3.44", "nf_db=nan", "not a finite number"),
    ("noise", ", nf_db=3.44", "", "nf_db was not printed"),
    ("noise", "nf_db=3.44", "nf_db=none", "nf_db was not printed"),
    ("s_params", "s11_db=-9.5,", "s11_db=-9.5x,", "garbled number"),
    ("trim", "core_current_ma=3.95,", "core_current_ma=3.95..,", "garbled number"),
    ("noise", "3.44 dB (at most 4.5)", "3.44 dB at most 4.5", "garbled result"),
    ("noise", "row nf,", "row nf_other,", "is in no configuration"),
    ("noise", "exit code 0", "", "does not end with the exit code"),
    ("noise", "$ signoff sim", "signoff sim", "does not begin with its command"),
])
def test_garbled_log_fails(tmp_path, capsys, bench, old, new, message):
    folder = copy_logs(tmp_path)
    edit(folder, bench, old, new)
    page = tmp_path / "crossings.rst"
    assert run(folder, page) == 1
    assert message in capsys.readouterr().err
    assert not page.exists()


def test_missing_log_fails(tmp_path, capsys):
    folder = copy_logs(tmp_path)
    (folder / "ff_hot_plow_function.log").unlink()
    assert run(folder, tmp_path / "crossings.rst") == 1
    assert "cannot read" in capsys.readouterr().err


# Failed runs are written, then fail

def test_failed_run_is_listed(tmp_path, capsys):
    folder = copy_logs(tmp_path)
    edit(folder, "noise", "noise ff_hot_plow: trim_code=6, trim_current_ma=3.9766, trim_rejected=0, meas_vdd=1.7, "
         "meas_temp=85, nf_db=3.44", "noise ff_hot_plow: ngspice: Error: noise figure has no valid inoise_spectrum")
    edit(folder, "noise", "row nf, met on the schematic: 3.44 dB (at most 4.5) at ff_hot_plow",
         "row nf, not measured: 1 of 1 runs gave no value")
    page = tmp_path / "crossings.rst"
    assert run(folder, page) == 1
    text = page.read_text()
    assert "- ff_hot_plow, noise at corner: ngspice: Error: noise figure has no valid inoise_spectrum" in text
    assert "nf             noise.nf_db" in text and "not measured" in text
    assert "failed run" in capsys.readouterr().err


def test_unexplained_exit_code_fails(tmp_path):
    folder = copy_logs(tmp_path)
    edit(folder, "function", "exit code 0", "exit code 1")
    page = tmp_path / "crossings.rst"
    assert run(folder, page) == 1
    assert "function: exit code 1 with no missed row and no failed run" in page.read_text()


def test_signoff_error_is_a_failed_run(tmp_path):
    folder = copy_logs(tmp_path)
    path = folder / "ff_hot_plow_function.log"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], "SIGNOFF ERROR: there is no corner ff_hot_plow", "exit code 2"]) + "\n")
    page = tmp_path / "crossings.rst"
    assert run(folder, page) == 1
    assert "SIGNOFF ERROR: there is no corner ff_hot_plow" in page.read_text()


def test_read_log_refuses_garbled_figure():
    with pytest.raises(CrossingError, match="garbled number"):
        read_log("$ signoff sim x\nnoise ff_hot_plow: nf_db=3.4e\nexit code 0\n", "noise", "ff_hot_plow")


def test_unreadable_summary_is_a_failed_run():
    log = read_log("$ signoff sim x\nnoise ff_hot_plow: nf_db=3,4\nNot a sign-off. Schematic of lna_core\nexit code 0\n",
                   "noise", "ff_hot_plow")
    assert log.failures == ["noise at corner: nf_db=3,4"]


# Netlists of the runs

def test_runs_on_other_netlists_fail(tmp_path):
    folder = copy_logs(tmp_path)
    netlists = tmp_path / "runs" / "ff_hot_plow_noise" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "lna_core.schematic.spice").write_text("* lna_core, another revision\n")
    edit(folder, "noise", "runs in tests/cases/crossings/runs/ff_hot_plow_noise/spec",
         f"runs in {tmp_path}/runs/ff_hot_plow_noise/spec")
    page = tmp_path / "crossings.rst"
    assert run(folder, page) == 1
    assert "The runs simulated different netlists" in page.read_text()


def test_runs_without_netlists_fail(tmp_path, capsys):
    folder = copy_logs(tmp_path)
    edit(folder, "noise", "runs in tests/cases/crossings/runs/ff_hot_plow_noise/spec",
         f"runs in {tmp_path}/runs/ff_hot_plow_noise/spec")
    assert run(folder, tmp_path / "crossings.rst") == 1
    assert "no netlists found for ff_hot_plow_noise" in capsys.readouterr().err


def test_extracted_netlists_are_named(tmp_path):
    folder = copy_logs(tmp_path)
    for path in folder.glob("*.log"):
        run_folder = tmp_path / "runs" / path.stem / "spec"
        netlists = run_folder.parent / "netlists"
        netlists.mkdir(parents=True)
        (netlists / "lna_macro.spice").write_text("* lna_macro, extracted by Magic\n.subckt lna_macro a b\n.ends\n")
        lines = [f"Not a sign-off. Configured netlists; runs in {run_folder}" if line.startswith("Not a sign-off")
                 else line for line in path.read_text().splitlines()]
        path.write_text("\n".join(lines) + "\n")
    page = tmp_path / "crossings.rst"
    assert run(folder, page) == 0
    text = page.read_text()
    assert "Every figure on this page comes from the extracted layout (capacitance only) of lna_macro." in text
    assert "schematic of" not in text

# Antenna report tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "antenna.py"
sys.path.insert(0, str(ROOT / "benches"))

import antenna  # noqa: E402
from antenna import AntennaError, check_cell, check_records, read_log, read_records  # noqa: E402

# Magic's output of a check, as in the runs on the bias before its code lines had diodes
LOG_HEAD = """\
Loading "layout/antenna.tcl" from command line.
antenna: reading build/layout/lna_bias.gds
Warning: Calma reading is not undoable!  I hope that's OK.
Library written using GDS-II Release 3.0
Library name: lna_bias
antenna: extracting lna_bias
Extracting sky130_fd_pr__diode_pw2nd_05v5_2FCTZH into sky130_fd_pr__diode_pw2nd_05v5_2FCTZH.ext:
sky130_fd_pr__diode_pw2nd_05v5_2FCTZH: 1 warning
Extracting lna_bias into lna_bias.ext:
antenna: extraction left 1 feedback areas
antenna: 26 device records extracted
antenna: checking lna_bias
Reading extract file.
Building flattened netlist.
Running antenna checks.
   100 gates analyzed.
antennacheck finished.
antenna: units 0.004999999888241291 um
"""

RECORDS = """\
Cell: sky130_fd_pr__nfet_01v8_L6UEWA_30
Antenna violation detected at plane metal3
Effective antenna ratio 991.733 > limit 400
Gate rect (34800 1885) to (35000 1915)
Antenna rect (0 750) to (35100 772)
Cell: sky130_fd_pr__nfet_01v8_L6UEWA_4
Antenna violation detected at plane metal3
Effective antenna ratio 552.333 > limit 400
Gate rect (38800 1885) to (39000 1915)
Antenna rect (0 550) to (39100 572)
Cell: sky130_fd_pr__nfet_01v8_L6UEWA_20
Antenna violation detected at plane metal3
Effective antenna ratio 1504.37 > limit 400
Gate rect (26300 1885) to (26500 1915)
Antenna rect (0 950) to (26600 972)
"""


def log_text(feedback, cell="lna_bias", head=LOG_HEAD):
    return head + f"antenna: feedback areas {feedback}\nantenna: {cell} checked\n"


def err_text(records, cell="lna_bias", total="Total of 1 warning.\n"):
    return f"{total}antenna: records of {cell}\n{records}"


def write_run(folder, cell, log, err):
    folder.mkdir(parents=True, exist_ok=True)
    if log is not None:
        (folder / f"{cell}.log").write_text(log)
    if err is not None:
        (folder / f"{cell}.err").write_text(err)
    print("wrote the run of", cell, "in", folder)
    return folder


def run_script(folder, *cells):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), *cells], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


# Known logs

def test_violations_are_counted_and_placed():
    violations = read_records(RECORDS, "err")
    print("\n".join(violation.describe(0.005) for violation in violations))
    assert len(violations) == 3
    assert [violation.plane for violation in violations] == ["metal3"] * 3
    assert [violation.ratio for violation in violations] == [991.733, 552.333, 1504.37]
    assert not any(violation.contact for violation in violations)
    assert violations[2].describe(0.005) == \
        "metal3 ratio 1504.4 against 400, gate at (132.00, 9.50) um in sky130_fd_pr__nfet_01v8_L6UEWA_20"


def test_contact_violation_is_named():
    record = RECORDS.splitlines()[:5]
    record[1] += " contact"
    violations = read_records("\n".join(record) + "\n", "err")
    assert violations[0].contact
    assert violations[0].describe(1.0).startswith("metal3 contact ratio 991.7")


def test_log_gives_scale_and_feedback():
    scale, feedback = read_log(log_text(30), "lna_bias", "log")
    print("scale", scale, "feedback", feedback)
    assert scale == pytest.approx(0.005)
    assert feedback == 30


def test_cell_with_violations_fails(tmp_path):
    write_run(tmp_path, "lna_bias", log_text(30), err_text(RECORDS))
    violations, scale = check_cell(tmp_path, "lna_bias")
    assert len(violations) == 3
    lines = []
    assert antenna.run(tmp_path, ["lna_bias"], lines.append) == antenna.VIOLATIONS
    print("\n".join(lines))
    assert lines[0] == "antenna: lna_bias has 3 violations"
    assert len(lines) == 4


def test_clean_cell_passes(tmp_path):
    write_run(tmp_path, "lna_sf", log_text(0, "lna_sf", LOG_HEAD.replace("lna_bias", "lna_sf")), err_text("", "lna_sf"))
    lines = []
    assert antenna.run(tmp_path, ["lna_sf"], lines.append) == antenna.CLEAN
    print("\n".join(lines))
    assert lines == ["antenna: lna_sf is clean"]


def test_script_writes_report_and_exit_code(tmp_path):
    write_run(tmp_path, "lna_bias", log_text(30), err_text(RECORDS))
    write_run(tmp_path, "lna_sf", log_text(0, "lna_sf", LOG_HEAD.replace("lna_bias", "lna_sf")), err_text("", "lna_sf"))
    done = run_script(tmp_path, "lna_sf", "lna_bias")
    assert done.returncode == antenna.VIOLATIONS
    report = (tmp_path / "report.txt").read_text().splitlines()
    assert "antenna: lna_sf is clean" in report
    assert "antenna: lna_bias has 3 violations" in report
    assert report[-1] == "antenna: violations found"

    clean = run_script(tmp_path, "lna_sf")
    assert clean.returncode == antenna.CLEAN
    assert clean.stdout.splitlines()[-1] == "antenna: clean"


# Missing and garbled logs

@pytest.mark.parametrize("missing", ["log", "err"])
def test_missing_file_fails(tmp_path, missing):
    write_run(tmp_path, "lna_bias", None if missing == "log" else log_text(0), None if missing == "err" else err_text(""))
    with pytest.raises(AntennaError, match="is missing"):
        check_cell(tmp_path, "lna_bias")
    done = run_script(tmp_path, "lna_bias")
    assert done.returncode == antenna.UNREAD
    assert done.stdout.splitlines()[-1] == "antenna: check incomplete"


def test_missing_cell_is_not_skipped(tmp_path):
    write_run(tmp_path, "lna_sf", log_text(0, "lna_sf", LOG_HEAD.replace("lna_bias", "lna_sf")), err_text("", "lna_sf"))
    assert run_script(tmp_path, "lna_sf", "lna_core").returncode == antenna.UNREAD


@pytest.mark.parametrize("text, message", [
    ("", "exactly one whole antenna check"),
    (LOG_HEAD.split("Running")[0], "exactly one whole antenna check"),
    (LOG_HEAD.replace("antennacheck finished.\n", ""), "exactly one whole antenna check"),
    (LOG_HEAD.replace("   100 gates", "   1O0 gates"), "cannot be read"),
    (LOG_HEAD.replace("   100 gates analyzed.\n", "Segmentation fault\n"), "cannot be read"),
    (LOG_HEAD + "antenna: feedback areas 0\n", "stops after the check"),
    (LOG_HEAD + "antenna: feedback areas 0\nantenna: lna_core checked\n", "does not say that lna_bias"),
    (LOG_HEAD + "antenna: feedback areas none\nantenna: lna_bias checked\n", "cannot be read"),
    (LOG_HEAD.replace("units 0.00499", "units -0.00499") + "antenna: feedback areas 0\nantenna: lna_bias checked\n",
     "units of -0.00499"),
    (LOG_HEAD + "antenna: failed: no such cell\n", "no such cell"),
    (LOG_HEAD.replace("26 device records", "0 device records") + "antenna: feedback areas 0\nantenna: lna_bias checked\n",
     "does not show the devices"),
    (LOG_HEAD.replace("antenna: 26 device records extracted\n", "") + "antenna: feedback areas 0\nantenna: lna_bias checked\n",
     "does not show the devices"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(AntennaError, match=message):
        read_log(text, "lna_bias", "log")


@pytest.mark.parametrize("text, message", [
    ("Segmentation fault\n", "line 1 cannot be read"),
    (RECORDS.replace("Effective antenna ratio 552.333", "Effective antenna ratio 55x.333"), "line 8 cannot be read"),
    (RECORDS.replace("Gate rect (38800 1885)", "Gate rect (38800.5 1885)"), "line 9 cannot be read"),
    ("\n".join(RECORDS.splitlines()[:7]) + "\n", "ends inside a violation record"),
    (RECORDS + "\n", "line 16 cannot be read"),
])
def test_garbled_records_fail(text, message):
    with pytest.raises(AntennaError, match=message):
        read_records(text, "err")


@pytest.mark.parametrize("feedback, records", [(0, RECORDS), (12, "")])
def test_records_and_feedback_must_agree(tmp_path, feedback, records):
    write_run(tmp_path, "lna_bias", log_text(feedback), err_text(records))
    with pytest.raises(AntennaError, match="debug records but"):
        check_cell(tmp_path, "lna_bias")


def test_records_follow_the_marker():
    records, first = check_records(err_text(RECORDS), "lna_bias", "err")
    assert records == RECORDS
    assert first == 3
    with pytest.raises(AntennaError, match="err line 5 cannot be read"):
        read_records(records.replace("Effective antenna ratio 991.733", "Effective ratio 991.733"), "err", first)


@pytest.mark.parametrize("text, message", [
    (RECORDS, "0 lines 'antenna: records of lna_bias', not one"),
    (err_text(RECORDS, "lna_sf"), "0 lines 'antenna: records of lna_bias', not one"),
    (err_text(err_text(RECORDS)), "2 lines"),
    (err_text(RECORDS, total="Error: could not read lna_bias.gds\n"), "line 1 cannot be read"),
])
def test_garbled_error_stream_fails(text, message):
    with pytest.raises(AntennaError, match=message):
        check_records(text, "lna_bias", "err")


def test_extraction_warning_outside_a_diode_fails():
    text = log_text(0).replace("sky130_fd_pr__diode_pw2nd_05v5_2FCTZH: 1 warning", "lna_bias: 2 warnings")
    with pytest.raises(AntennaError, match="extraction warned in lna_bias"):
        read_log(text, "lna_bias", "log")

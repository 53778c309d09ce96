# Trim tester on the stand-in top cell

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
TESTER = ROOT / "trim" / "tester.py"

CORNERS = {"tt": ("1.8", "27"), "ss_cold": ("1.7", "-40"), "ff_cold": ("1.9", "-40")}
FIGURES = ["trim_code", "core_current_ma", "untrimmed_code0_ma", "untrimmed_code15_ma", "untrimmed_k", "trim_vdd",
           "trim_temp", "trim_rejected", "search_code", "search_rejected", "code_difference"]


def standin_ma(code, iref_scale=1.0, vdd=1.8, temp=27.0):
    return 4.0 * (25 + code) / 31.25 * iref_scale * (1 + 0.002 * (temp - 27)) * (1 + 0.5 * (vdd - 1.8))


def run_tester(folder, corner="tt", iref_scale=None, top="lna.spice", netlist="cells.spice", changes=None,
               options=()):
    vdd, temp = CORNERS[corner]
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environ |= {"SIGNOFF_HEADER": str(CASES / f"header_{corner}.spice"),
                "SIGNOFF_NETLIST": str(CASES / netlist),
                "SIGNOFF_DIR": str(folder),
                "SIGNOFF_VDD": vdd,
                "SIGNOFF_TEMP": temp,
                "SIGNOFF_CORNER": corner}
    if iref_scale is not None:
        environ["SIGNOFF_IREF_SCALE"] = str(iref_scale)
    for name, value in (changes or {}).items():
        if value is None:
            environ.pop(name, None)
        else:
            environ[name] = value
    done = subprocess.run([sys.executable, str(TESTER), "--top", str(CASES / top), *options], cwd=ROOT,
                          env=environ, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    print(f"tester at {corner}, iref_scale {iref_scale}, top {top}: exit {done.returncode}")
    for line in (done.stdout + done.stderr).splitlines():
        print(f"  {line}")
    return done


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = float(match[2])
    return found


def readings(stdout):
    return [(int(code), float(value)) for code, value in re.findall(r"(?m)^code (\d+): (\S+) mA$", stdout)]


# Known codes

def test_mismatch_sample_skips_the_plain_deck_search(tmp_path):
    # A search program that fails shows whether the repeat ran
    failing = tmp_path / "ngspice"
    failing.write_text("#!/bin/sh\nexit 1\n")
    failing.chmod(0o755)
    done = run_tester(tmp_path, changes={"SIGNOFF_SEED": "3"}, options=["--ngspice", str(failing)])
    assert done.returncode == 0
    values = figures(done.stdout)
    assert list(values) == FIGURES[:-3]
    assert values["trim_code"] == 6
    assert "not repeated on mismatch sample 3" in done.stdout
    assert run_tester(tmp_path, options=["--ngspice", str(failing)]).returncode == 1


@pytest.mark.parametrize("iref_scale, code", [(0.8, 14), (1.0, 6), (1.2, 1)])
def test_known_code_at_each_reference(tmp_path, iref_scale, code):
    done = run_tester(tmp_path, iref_scale=iref_scale)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert sorted(values) == sorted(FIGURES)
    assert values["trim_code"] == code
    assert values["search_code"] == code
    assert values["code_difference"] == 0
    assert values["trim_rejected"] == 0
    assert values["core_current_ma"] == pytest.approx(standin_ma(code, iref_scale), abs=1e-4)
    assert values["untrimmed_code0_ma"] == pytest.approx(standin_ma(0, iref_scale), abs=1e-4)
    assert values["untrimmed_code15_ma"] == pytest.approx(standin_ma(15, iref_scale), abs=1e-4)
    assert values["untrimmed_k"] == pytest.approx(1.0, abs=1e-4)
    assert values["trim_vdd"] == pytest.approx(1.8, abs=1e-6)
    assert values["trim_temp"] == pytest.approx(27, abs=1e-3)
    assert [code for code, _ in readings(done.stdout)] == list(range(16))


@pytest.mark.parametrize("iref_scale", [0.8, 1.2])
def test_untrimmed_k_per_unit_of_reference(tmp_path, iref_scale):
    done = run_tester(tmp_path, iref_scale=iref_scale, top="lna_low.spice")
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["untrimmed_k"] == pytest.approx(0.94, abs=1e-4)
    assert values["untrimmed_code0_ma"] == pytest.approx(0.94 * standin_ma(0, iref_scale), abs=1e-4)


def test_reference_defaults_to_nominal(tmp_path):
    done = run_tester(tmp_path, iref_scale=None)
    assert done.returncode == 0
    assert figures(done.stdout)["trim_code"] == 6


def test_every_reading_is_printed(tmp_path):
    done = run_tester(tmp_path, iref_scale=1.0)
    for code, value in readings(done.stdout):
        assert value == pytest.approx(standin_ma(code), abs=1e-4)


@pytest.mark.parametrize("corner, vdd, temp", [("ss_cold", 1.7, -40.0), ("ff_cold", 1.9, -40.0)])
def test_trim_at_27c_then_hold_at_corner(tmp_path, corner, vdd, temp):
    # The stand-in moves the code to 11 at -40 C, so code 6 shows the search ran at 27 C and 1.8 V
    done = run_tester(tmp_path, corner=corner, iref_scale=1.0)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_code"] == 6
    assert values["search_code"] == 6
    assert values["trim_vdd"] == pytest.approx(1.8, abs=1e-6)
    assert values["trim_temp"] == pytest.approx(27, abs=1e-3)
    assert values["core_current_ma"] == pytest.approx(standin_ma(6, 1.0, vdd, temp), abs=1e-4)
    assert f"held at {vdd:g} V and {temp:g} C" in done.stdout


def test_deck_sets_supply_and_reference_after_bench(tmp_path):
    run_tester(tmp_path, corner="ss_cold", iref_scale=0.8)
    lines = (tmp_path / "trim_tester.sp").read_text().splitlines()
    assert lines[0] == "LNA trim tester"
    bench = next(index for index, line in enumerate(lines) if "lna_bench.inc" in line)
    settings = next(index for index, line in enumerate(lines) if line.startswith(".param"))
    assert settings > bench
    assert lines[settings] == ".param vdd=1.7 iref_scale=0.8"


# Rejected parts

def test_open_pin_is_rejected(tmp_path):
    done = run_tester(tmp_path, iref_scale=1.0, top="lna_open.spice")
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_rejected"] == 1
    assert values["trim_code"] == 0
    assert values["core_current_ma"] == pytest.approx(3.2, abs=1e-4)
    assert values["search_code"] == 0
    assert re.search(r"(?m)^rejected: open pin", done.stdout)


def test_dead_core_is_rejected(tmp_path):
    # 1.8 nA through 1 Gohm, far below 40 uA
    done = run_tester(tmp_path, iref_scale=1.0, top="lna_dead.spice")
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_rejected"] == 1
    assert values["search_code"] == values["trim_code"]
    assert re.search(r"(?m)^rejected: open pin: every reading is below 40 uA", done.stdout)


@pytest.mark.parametrize("iref_scale, code, side", [(0.7, 15, "below"), (1.35, 0, "above")])
def test_saturated_search_is_rejected(tmp_path, iref_scale, code, side):
    done = run_tester(tmp_path, iref_scale=iref_scale)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_rejected"] == 1
    assert values["trim_code"] == code
    assert values["search_code"] == code
    assert values["core_current_ma"] == pytest.approx(standin_ma(code, iref_scale), abs=1e-4)
    assert re.search(rf"(?m)^rejected: saturated search: end code {code} .* {side}", done.stdout)


def test_trim3_stuck_low_is_rejected(tmp_path):
    # Codes 8 to 15 repeat codes 0 to 7, so code 7 at 3.2768 mA is the nearest
    include = str(CASES / "trim3_low.inc")
    done = run_tester(tmp_path, iref_scale=0.8, options=["--include", include])
    assert done.returncode == 0
    values = figures(done.stdout)
    currents = [value for _, value in readings(done.stdout)]
    assert currents[8:] == currents[:8]
    assert values["trim_rejected"] == 1
    assert values["trim_code"] == 7
    assert values["core_current_ma"] == pytest.approx(standin_ma(7, 0.8), abs=1e-4)
    assert values["search_rejected"] == 1
    assert values["search_code"] == 7
    assert re.search(r"(?m)^rejected: .*code 7 gives 3\.277 mA, below the window", done.stdout)
    assert include in (tmp_path / "trim_search.sp").read_text()


# Failures

def assert_failed(done, message):
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr
    assert "trim_code" not in figures(done.stdout) or "search_code" not in figures(done.stdout)


def test_missing_netlist_fails(tmp_path):
    assert_failed(run_tester(tmp_path, netlist="no_such_cells.spice"), "SIGNOFF_NETLIST names no file")


def test_unset_netlist_fails(tmp_path):
    assert_failed(run_tester(tmp_path, changes={"SIGNOFF_NETLIST": None}), "SIGNOFF_NETLIST is not set")


def test_netlist_is_read(tmp_path):
    assert_failed(run_tester(tmp_path, netlist="cells_broken.spice"), "ngspice failed on 'source .*unknown subckt")


def test_missing_top_cell_fails(tmp_path):
    assert_failed(run_tester(tmp_path, top="no_such_top.spice"), "the top cell names no file")


def test_missing_include_fails(tmp_path):
    done = run_tester(tmp_path, options=["--include", str(CASES / "no_such_defect.inc")])
    assert_failed(done, "the include names no file")


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", "abc", "SIGNOFF_VDD is not a number"),
    ("SIGNOFF_TEMP", "", "SIGNOFF_TEMP is not set"),
    ("SIGNOFF_IREF_SCALE", "nan", "SIGNOFF_IREF_SCALE is not a finite number"),
    ("SIGNOFF_DIR", "/nonexistent/run", "SIGNOFF_DIR is not a folder"),
])
def test_garbled_environment_fails(tmp_path, name, value, message):
    assert_failed(run_tester(tmp_path, changes={name: value}), message)


def test_header_and_environment_disagree(tmp_path):
    # The header runs at -40 C while the environment says 27 C
    done = run_tester(tmp_path, corner="tt", changes={"SIGNOFF_HEADER": str(CASES / "header_ss_cold.spice"),
                                                      "SIGNOFF_VDD": "1.7"})
    assert_failed(done, r"held ran at 1.7 V and -40 C, not 1.7 V and 27 C")


def test_reversed_current_fails(tmp_path):
    assert_failed(run_tester(tmp_path, top="lna_reversed.spice"), "garbled readings: the reading at code 0 is negative")


def test_no_operating_point_fails(tmp_path):
    assert_failed(run_tester(tmp_path, top="lna_singular.spice"), "ngspice failed on 'op'")


def test_missing_library_fails(tmp_path):
    done = run_tester(tmp_path, options=["--library", str(tmp_path / "libngspice.so")])
    assert_failed(done, "cannot load the ngspice library")


def test_library_without_ngspice_fails(tmp_path):
    done = run_tester(tmp_path, options=["--library", "libm.so.6"])
    assert_failed(done, "cannot load the ngspice library")


def test_crashed_search_fails(tmp_path):
    crash = tmp_path / "ngspice"
    crash.write_text("#!/bin/sh\nkill -SEGV $$\n")
    crash.chmod(0o755)
    done = run_tester(tmp_path, options=["--ngspice", str(crash)])
    assert_failed(done, "crashed ngspice \\(SIGSEGV\\)")


def test_failed_search_fails(tmp_path):
    failing = tmp_path / "ngspice"
    failing.write_text("#!/bin/sh\necho 'trim_code = 6'\nexit 1\n")
    failing.chmod(0o755)
    assert_failed(run_tester(tmp_path, options=["--ngspice", str(failing)]), "ngspice exit 1")


@pytest.mark.parametrize("output, message", [
    ("trim_rejected = 0", "printed 0 trim_code"),
    ("trim_code = 6\\ntrim_code = 6\\ntrim_rejected = 0", "printed 2 trim_code"),
    ("trim_code = 6.5\\ntrim_rejected = 0", "garbled code '6.5'"),
    ("trim_code = 16\\ntrim_rejected = 0", "garbled code '16'"),
    ("trim_code = 6\\ntrim_rejected = nan", "garbled trim_rejected"),
    ("Error: no circuit\\ntrim_code = 6\\ntrim_rejected = 0", "printed 'Error: no circuit'"),
])
def test_garbled_search_output_fails(tmp_path, output, message):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '{output}\\n'\n")
    fake.chmod(0o755)
    assert_failed(run_tester(tmp_path, options=["--ngspice", str(fake)]), message)


def test_missing_search_program_fails(tmp_path):
    done = run_tester(tmp_path, options=["--ngspice", str(tmp_path / "no_such_ngspice")])
    assert_failed(done, "cannot start")


def test_missing_vector_fails(tmp_path):
    sys.path.insert(0, str(ROOT))
    from trim import tester

    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.end\n")
    with open(tmp_path / "session.log", "w") as log:
        session = tester.Session(tester.LIBRARY, log)
        session.command("set num_threads=1")
        session.command(f"source {deck}")
        session.command("op")
        assert session.value("b") == pytest.approx(0.5)
        with pytest.raises(tester.TesterError, match="no vector meas_temp"):
            session.value("meas_temp")
        with pytest.raises(tester.TesterError, match="ngspice failed on 'alterparam code=3'"):
            session.command("alterparam code=3")
    print("missing vector and unknown parameter both stop the session")


def test_search_sees_spiceinit(tmp_path):
    given = tmp_path / "given"
    given.mkdir()
    (given / ".spiceinit").write_text("set numdgt=10\n")
    run = tmp_path / "run"
    run.mkdir()
    done = run_tester(run, changes={"SPICE_USERINIT_DIR": str(given)})
    assert done.returncode == 0
    lines = (run / ".spiceinit").read_text().splitlines()
    assert lines == ["set numdgt=10", "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]

# Plain-deck trim search on the stand-in top cell

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
BENCH = ROOT / "benches" / "lna_bench.inc"
SEARCH = ROOT / "benches" / "trim_search.inc"

CORNERS = {"tt": (1.8, 27.0), "ss_cold": (1.7, -40.0), "ff_cold": (1.9, -40.0)}
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TESTER_FIGURES = {"core_current_ma", "untrimmed_code0_ma", "untrimmed_code15_ma", "trim_vdd", "trim_temp",
                  "search_code", "code_difference"}

# The deck's own analysis, after the search
DECK_CONTROL = """\
.control
op
let deck_vdd = v(vdd)
let deck_temp = v(meas_temp)
let deck_core_ma = -i(vcore) * 1000
echo "deck_vdd = $&deck_vdd"
echo "deck_temp = $&deck_temp"
echo "deck_core_ma = $&deck_core_ma"
.endc
"""


def standin_ma(code, iref_scale=1.0, vdd=1.8, temp=27.0):
    return 4.0 * (25 + code) / 31.25 * iref_scale * (1 + 0.002 * (temp - 27)) * (1 + 0.5 * (vdd - 1.8))


def run_deck(folder, corner="tt", iref_scale=1.0, top="lna.spice", header=None, defects=()):
    vdd, _ = CORNERS[corner]
    includes = [header or CASES / f"header_{corner}.spice", CASES / "cells.spice", CASES / top, BENCH,
                *(CASES / defect for defect in defects), SEARCH]
    # The corner's values come last, as the sign-off tool appends them
    lines = ["LNA trim search test", *(f'.include "{path}"' for path in includes),
             "Vpd pd 0 0", "Rsource rfin 0 50", "Rload rfout 0 50", DECK_CONTROL,
             f".param vdd={vdd} iref_scale={iref_scale}", ".end"]
    deck = folder / "search_test.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=60)
    print(f"search deck at {corner}, iref_scale {iref_scale}, top {top}: exit {done.returncode}")
    for line in done.stdout.splitlines():
        if line.startswith(("trim", "deck", "Error")):
            print(f"  {line}")
    return done


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = float(match[2])
    return found


def temperatures(stdout):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", stdout)]


# Known codes

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_cold"])
@pytest.mark.parametrize("iref_scale, code", [(0.8, 14), (1.0, 6), (1.2, 1)])
def test_known_code_at_every_corner(tmp_path, corner, iref_scale, code):
    done = run_deck(tmp_path, corner, iref_scale)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_code"] == code
    assert values["trim_rejected"] == 0
    assert values["trim_current_ma"] == pytest.approx(standin_ma(code, iref_scale), abs=1e-4)


def test_tie_goes_to_lower_code(tmp_path):
    # Codes 6 and 7 lie 63.5 uA either side of 4 mA
    done = run_deck(tmp_path, "tt", 31.25 / 31.5)
    values = figures(done.stdout)
    assert values["trim_code"] == 6
    assert values["trim_rejected"] == 0


def test_figure_names_are_its_own(tmp_path):
    done = run_deck(tmp_path, "tt")
    printed = set(figures(done.stdout))
    assert printed == {"trim_code", "trim_current_ma", "trim_rejected", "deck_vdd", "deck_temp", "deck_core_ma"}
    assert not printed & TESTER_FIGURES


# Supply and temperature

@pytest.mark.parametrize("corner", ["ss_cold", "ff_cold"])
def test_search_at_27c_then_deck_at_corner(tmp_path, corner):
    vdd, temp = CORNERS[corner]
    done = run_deck(tmp_path, corner, 1.0)
    assert done.returncode == 0
    values = figures(done.stdout)

    # The stand-in would give code 11 at -40 C, or 8 at 1.7 V, had the search slipped
    assert values["trim_code"] == 6
    assert values["trim_current_ma"] == pytest.approx(standin_ma(6), abs=1e-4)
    assert "trim search ran at 1.8 V and 27 C" in done.stdout

    # The deck's own analysis runs at the corner with code 6 held
    assert values["deck_vdd"] == pytest.approx(vdd, abs=1e-6)
    assert values["deck_temp"] == pytest.approx(temp, abs=1e-3)
    assert values["deck_core_ma"] == pytest.approx(standin_ma(6, 1.0, vdd, temp), abs=1e-4)
    assert temperatures(done.stdout) == [27.0] * 16 + [temp]


def test_deck_without_temp_runs_at_27c(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* Corner without a temperature\n.param vdd=1.7\n")
    done = run_deck(tmp_path, "ss_cold", 1.0, header=header)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_code"] == 6
    assert values["deck_vdd"] == pytest.approx(1.7, abs=1e-6)
    assert values["deck_temp"] == pytest.approx(27, abs=1e-3)


# Rejected parts

def test_open_pin_is_rejected(tmp_path):
    done = run_deck(tmp_path, "ss_cold", 1.0, top="lna_open.spice")
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_rejected"] == 1
    assert values["trim_code"] == 0
    assert "rejects the part: open pin" in done.stdout
    assert values["deck_temp"] == pytest.approx(-40, abs=1e-3)


def test_dead_core_is_rejected(tmp_path):
    done = run_deck(tmp_path, "tt", 1.0, top="lna_dead.spice")
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_rejected"] == 1
    assert "every reading is below 40 uA" in done.stdout


@pytest.mark.parametrize("iref_scale, code", [(0.7, 15), (1.35, 0)])
def test_saturated_search_is_rejected(tmp_path, iref_scale, code):
    done = run_deck(tmp_path, "tt", iref_scale)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_rejected"] == 1
    assert values["trim_code"] == code
    assert values["trim_current_ma"] == pytest.approx(standin_ma(code, iref_scale), abs=1e-4)
    assert f"saturated search, end code {code} is outside" in done.stdout


def test_saturated_but_inside_is_accepted(tmp_path):
    # Code 15 gives 3.9424 mA at iref_scale 0.77
    done = run_deck(tmp_path, "tt", 0.77)
    values = figures(done.stdout)
    assert values["trim_code"] == 15
    assert values["trim_rejected"] == 0


@pytest.mark.parametrize("defect, iref_scale, code, reading", [
    # Codes 8 to 15 repeat codes 0 to 7, so code 7 at 3.2768 mA is the nearest
    ("trim3_low.inc", 0.8, 7, "trim search code 15: 3.2768 mA"),
    # Codes 1 and 4 are neighbours, and code 4 at 4.1701 mA is nearer than code 1 at 3.7387 mA
    ("trim1_low.inc", 1.1234, 4, "trim search code 6: 4.17006 mA"),
])
def test_stuck_trim_line_is_rejected(tmp_path, defect, iref_scale, code, reading):
    done = run_deck(tmp_path, "tt", iref_scale, defects=[defect])
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["trim_rejected"] == 1
    assert values["trim_code"] == code
    assert values["trim_current_ma"] == pytest.approx(standin_ma(code, iref_scale), abs=1e-4)
    assert reading in done.stdout
    assert f"trim search rejects the part: code {code} is outside 3.84 to 4.16 mA" in done.stdout


# Failures

@pytest.mark.parametrize("top", ["lna_singular.spice", "lna_reversed.spice"])
def test_missing_reading_stops_the_deck(tmp_path, top):
    done = run_deck(tmp_path, "tt", 1.0, top=top)
    assert done.returncode != 0
    assert "Error: trim search has no valid core current at code 0" in done.stdout
    assert "trim_code" not in figures(done.stdout)
    assert "deck_core_ma" not in figures(done.stdout)

# Noise budget by part

import math
import subprocess
import sys
from pathlib import Path

import pytest

from test_trim_search import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_budget"
sys.path.insert(0, str(ROOT / "benches"))

import noise_budget  # noqa: E402

KT0_RS = 4 * 1.380649e-23 * 290 * 50
WIDTH_HZ = 1e6
GAIN = 4.5

# Extracted macro, one instance for each rule and M1 in both orientations
MACRO = """\
* The cells of bench noise_budget
* lna_macro, extracted by Magic
.subckt lna_macro rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss gate_in g1 s1 d1 s2 d2
X0 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 s1 g1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X3 vdd d2 sf_out vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 sf_out vsf vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X5 xcore_rep_d vg1 xcore_rep_s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.57 ps=11.15 w=10 l=0.15
X6 vg1 xbias_pcas xbias_src_vg1 vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 vdd_core d2 vss sky130_fd_pr__res_high_po_5p73 l=3
X9 vg1 gate_in vss sky130_fd_pr__res_high_po_0p69 l=8.6
X10 xcore_rep_s vss vss sky130_fd_pr__res_high_po_5p73 l=0.51
X11 rfin gate_in sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X12 d2 a_unit vss sky130_fd_pr__res_high_po_0p35 l=9
X13 a_unit a_gate vdd_core vdd_core sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X14 a_gate ltrim0 vdd_core vdd_core sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X15 a_gate ltrim0 vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
C0 g1 vss 1.2f
.ends
"""

# Part of F - 1 of each element at the band centre
TRANSISTORS = {"x0": 0.20, "x1": 0.10, "x2": 0.08, "x3": 0.02, "x4": 0.01, "x5": 0.01, "x6": 0.02, "x7": 0.0,
               "x13": 0.002, "x14": 0.001, "x15": 0.001}
RESISTORS = {"x8.x0.rbody": 0.06, "x8.x0.rhead": 0.03, "x9.x0.rbody": 0.006, "x9.x0.rhead": 0.004,
             "x10.x0.rbody": 0.005, "x10.x0.rhead": 0.005, "x12.x0.rbody": 0.004, "x12.x0.rhead": 0.001}
LNA = {"xlg.r1": 0.18, "xls.r1": 0.03, "xlx.r1": 0.015, "xld.r1": 0.016, "rg_m1": 0.12}
EXPECTED = {"M1": 0.30, "M2": 0.08, "bias": 0.041, "follower": 0.03, "Rd": 0.098, "Rg": 0.01, "Lg": 0.18,
            "Ls": 0.03, "Lx": 0.015, "Ld": 0.016, "M1 gate": 0.12, "dummies": 0.0}
TOTAL = 0.92

# Worst point of the band at 2.48 GHz, every part 2% higher there
WORST_SCALE = 1.02


def totals_text(parts, scale=1.0):
    lines = []
    entries = {}
    for name, excess in parts.items():
        entries[name] = math.sqrt(excess * scale * KT0_RS * WIDTH_HZ)
    total = math.sqrt(sum(value**2 for value in entries.values()))
    for side, gain in (("inoise", 1.0), ("onoise", GAIN)):
        lines.append(f"{side}_total = {total * gain:.10e}")
        for name, value in entries.items():
            if name.startswith("m."):
                # id and rs of a transistor carry 0.8 and 0.6 of its noise
                lines.append(f"{side}_total.{name} = {value * gain:.10e}")
                for source, fraction in (("1overf", 0.0), ("id", 0.8), ("rd", 0.0), ("rs", 0.6)):
                    lines.append(f"{side}_total.{name}.{source} = {value * gain * fraction:.10e}")
            else:
                lines.append(f"{side}_total_{name} = {value * gain:.10e}")
                lines.append(f"{side}_total_{name}_1overf = {0.0:.10e}")
                lines.append(f"{side}_total_{name}_thermal = {value * gain:.10e}")
    return "\n".join(lines) + "\n", total


def element_parts(swap=False):
    parts = {f"m.xlna.xmacro.{name}.msky130_fd_pr__nfet_01v8": excess for name, excess in TRANSISTORS.items()}
    parts.update({f"r.xlna.xmacro.{name}": excess for name, excess in RESISTORS.items()})
    parts.update({f"r.xlna.{name}": excess for name, excess in LNA.items()})
    if swap:
        # Lg above M1, so the ranking turns round
        parts["r.xlna.xlg.r1"] = 0.35
    return parts


def write_corner(runs, corner="tt", parts=None, factor_shape="rising", worst_hz=2.48e9, bench_shift_db=0.0,
                 drop=(), edit=None):
    parts = element_parts() if parts is None else parts
    budget = runs / corner / "budget" / "spec" / "noise_budget" / corner
    bench = runs / corner / "bench" / "spec" / "noise" / corner
    budget.mkdir(parents=True)
    bench.mkdir(parents=True)

    files = {"cells.spice": MACRO}
    centre_text, centre_total = totals_text(parts)
    worst_text, worst_total = totals_text(parts, WORST_SCALE)
    files["budget_centre.txt"] = centre_text
    files["budget_worst.txt"] = worst_text
    for name, centre, total in (("centre", 2.44e9, centre_total), ("worst", worst_hz, worst_total)):
        density = total / math.sqrt(WIDTH_HZ)
        files[f"budget_{name}_window.txt"] = (f" {centre - WIDTH_HZ / 2:.10e}  {density:.10e} \n"
                                             f" {centre + WIDTH_HZ / 2:.10e}  {density:.10e} \n")

    # Make F linear over the band, 1 + total at 2.44 GHz and 1 + total times 1.02 at the worst edge
    centre_factor = 1 + sum(parts.values())
    worst_factor = 1 + sum(parts.values()) * WORST_SCALE
    rows = []
    for index in range(17):
        frequency = 2.40e9 + 5e6 * index
        step = (index - 8) / 8 if factor_shape == "rising" else (8 - index) / 8
        rows.append(f" {frequency:.10e}  {centre_factor + (worst_factor - centre_factor) * step:.10e} ")
    files["noise_figure.txt"] = "\n".join(rows) + "\n"
    nf_db = 10 * math.log10(worst_factor)
    files["run.log"] = (f"trim search holds code 6 at 1.8 V and 27 C\ntrim_code = 6\nnf_db = {nf_db:.10e}\n"
                        f"budget_centre_hz = 2.44E+09\nbudget_worst_hz = {worst_hz:.4E}\n")

    for name, text in files.items():
        if edit and name in edit:
            text = edit[name](text)
        if name not in drop:
            (budget / name).write_text(text)
    cells = edit["cells.spice"](MACRO) if edit and "cells.spice" in edit else MACRO
    (bench / "cells.spice").write_text(cells.replace("bench noise_budget", "bench noise"))
    (bench / "run.log").write_text(f"trim_code = 6\nnf_db = {nf_db + bench_shift_db:.10e}\n")
    return runs


def run_main(runs, tmp_path, corners=("tt",)):
    page = tmp_path / "noise_budget.rst"
    code = noise_budget.main([str(page), str(runs), *corners, "--commit", "abc1234"])
    return code, page.read_text() if page.exists() else ""


def ranking(text):
    # Try the longest names first, because M1's name begins that of its gate resistance
    names = sorted(noise_budget.PART_NAMES.items(), key=lambda item: -len(item[1]))
    order = []
    for line in text.splitlines():
        for part, name in names:
            if line.startswith(name + " "):
                order.append(part)
                break
    return order


def part_row(text, part):
    for line in text.splitlines():
        if line.startswith(noise_budget.PART_NAMES[part] + " "):
            return line[len(noise_budget.PART_NAMES[part]):].split()
    raise AssertionError(f"no row for {part}")


# Known answers

def test_known_parts(tmp_path):
    runs = write_corner(tmp_path / "runs")
    corner = noise_budget.read_corner("tt", runs / "tt" / "budget", runs / "tt" / "bench")
    for part, excess in EXPECTED.items():
        assert corner.centre.part_excess(part) == pytest.approx(excess, abs=1e-6), part
        assert corner.centre.share(part) == pytest.approx(excess / TOTAL, abs=1e-6), part
        assert corner.worst.part_excess(part) == pytest.approx(excess * WORST_SCALE, abs=1e-6), part
    assert corner.centre.nf_db == pytest.approx(10 * math.log10(1 + TOTAL), abs=1e-6)
    assert corner.worst.nf_db == pytest.approx(10 * math.log10(1 + TOTAL * WORST_SCALE), abs=1e-6)
    assert corner.centre.elements == len(TRANSISTORS) + len(RESISTORS) + len(LNA)


def test_page_ranks_by_the_first_corner(tmp_path):
    runs = write_corner(tmp_path / "runs")
    code, text = run_main(runs, tmp_path)
    assert code == 0
    assert part_row(text, "M1")[:2] == [f"{100 * 0.30 / TOTAL:.1f}%", "0.3000"]
    assert part_row(text, "Lg")[:2] == [f"{100 * 0.18 / TOTAL:.1f}%", "0.1800"]
    assert ranking(text)[:3] == ["M1", "Lg", "M1 gate"]
    assert "on commit abc1234, at tt." in text


def test_page_ranks_the_other_way_round(tmp_path):
    runs = write_corner(tmp_path / "runs", parts=element_parts(swap=True))
    code, text = run_main(runs, tmp_path)
    assert code == 0
    assert part_row(text, "Lg")[1] == "0.3500"
    assert ranking(text)[:3] == ["Lg", "M1", "M1 gate"]


@pytest.mark.parametrize("shape, worst_hz", [("rising", 2.48e9), ("falling", 2.40e9)])
def test_worst_window_at_either_edge(tmp_path, shape, worst_hz):
    runs = write_corner(tmp_path / "runs", factor_shape=shape, worst_hz=worst_hz)
    code, text = run_main(runs, tmp_path)
    assert code == 0
    assert f"tt F - 1 at {worst_hz / 1e9:.2f} GHz" in text


@pytest.mark.parametrize("shape, worst_hz", [("rising", 2.40e9), ("falling", 2.48e9)])
def test_worst_window_at_the_wrong_edge_fails(tmp_path, shape, worst_hz):
    runs = write_corner(tmp_path / "runs", factor_shape=shape, worst_hz=worst_hz)
    code, _ = run_main(runs, tmp_path)
    assert code == 1


def test_ngspice_totals_of_a_series_chain(tmp_path):
    # A series resistor refers to the input as itself, so its part of F - 1 is T / 290 K * R / 50 ohm
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(CASES / "series_chain.sp")], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=60)
    print(f"series chain: exit {done.returncode}")
    assert done.returncode == 0
    macro = noise_budget.read_macro(CASES / "series_chain.sp")
    budget = noise_budget.read_budget(tmp_path / "totals.txt", tmp_path / "window.txt", macro)
    for part, ohms in (("Lg", 4), ("Ls", 2), ("Lx", 3), ("Ld", 6), ("M1 gate", 5), ("Rg", 25)):
        print(f"  {part}: {budget.part_excess(part):.5f}")
        assert budget.part_excess(part) == pytest.approx(300.15 / 290 * ohms / 50, rel=1e-4), part
    assert budget.part_excess("bias") > 0
    assert sum(budget.part_excess(part) for part in noise_budget.PARTS) == pytest.approx(budget.excess, rel=1e-6)


# Agreement with the noise bench

def test_bench_nf_off_by_a_hundredth_fails(tmp_path):
    runs = write_corner(tmp_path / "runs", bench_shift_db=0.01)
    code, _ = run_main(runs, tmp_path)
    assert code == 1


def test_other_cells_fail(tmp_path):
    runs = write_corner(tmp_path / "runs")
    bench_cells = runs / "tt" / "bench" / "spec" / "noise" / "tt" / "cells.spice"
    bench_cells.write_text(bench_cells.read_text().replace("l=8.6", "l=8.7"))
    code, _ = run_main(runs, tmp_path)
    assert code == 1


# Missing and garbled input

def drop_lines(word):
    return lambda text: "\n".join(line for line in text.splitlines() if word not in line) + "\n"


@pytest.mark.parametrize("drop, edit, message", [
    (("budget_centre.txt",), None, "budget_centre.txt: file not found"),
    (("budget_worst_window.txt",), None, "budget_worst_window.txt: file not found"),
    (("run.log",), None, "run.log: file not found"),
    ((), {"budget_centre.txt": lambda text: text.replace("inoise_total = ", "inoise_total = x", 1)},
     "garbled number"),
    ((), {"budget_centre.txt": lambda text: text + "half a line\n"}, "is not a noise total"),
    ((), {"budget_centre.txt": drop_lines(".x3.")}, "no noise from x3"),
    ((), {"budget_centre.txt": drop_lines("onoise_total = ")}, "onoise_total is missing"),
    ((), {"budget_centre.txt": lambda text: text.replace(".x9.x0.rhead_thermal = ", ".x9.x0.rhead_thermal = 1")},
     "do not add up"),
    ((), {"budget_centre.txt": lambda text: text + "onoise_total_r.rstray = 1e-8\nonoise_total_r.rstray_thermal = 1e-8\n"
                                                   "inoise_total_r.rstray = 1e-8\ninoise_total_r.rstray_thermal = 1e-8\n"},
     "outside the LNA"),
    ((), {"cells.spice": lambda text: text.replace("X3 vdd d2 sf_out", "X3 vdd d1 sf_out")}, "falls in no part"),
    ((), {"budget_centre_window.txt": lambda text: text.replace("2.4405", "2.4410")}, "the window's spectrum"),
    ((), {"run.log": lambda text: text.replace("nf_db", "nf")}, "nf_db is printed 0 times"),
    ((), {"noise_figure.txt": lambda text: "\n".join(text.splitlines()[:8] + text.splitlines()[9:])},
     "no point at 2.4400 GHz"),
])
def test_bad_input_fails(tmp_path, capsys, drop, edit, message):
    runs = write_corner(tmp_path / "runs", drop=drop, edit=edit)
    code, text = run_main(runs, tmp_path)
    assert code == 1
    assert text == ""
    assert message in capsys.readouterr().out


def test_silent_resistor_fails(tmp_path, capsys):
    parts = element_parts()
    parts["r.xlna.xmacro.x8.x0.rhead"] = 0.0
    runs = write_corner(tmp_path / "runs", parts=parts)
    code, _ = run_main(runs, tmp_path)
    assert code == 1
    assert "r.xlna.xmacro.x8.x0.rhead makes no noise" in capsys.readouterr().out


def test_groups_short_of_the_total_fail(tmp_path, capsys):
    # Raise the printed totals by 1%, as if one element were lost
    def raise_totals(text):
        lines = []
        for line in text.splitlines():
            name, value = line.split(" = ")
            if name in ("inoise_total", "onoise_total"):
                value = f"{float(value) * 1.01:.10e}"
            lines.append(f"{name} = {value}")
        return "\n".join(lines) + "\n"
    runs = write_corner(tmp_path / "runs", edit={"budget_worst.txt": raise_totals})
    code, _ = run_main(runs, tmp_path)
    assert code == 1
    assert "the groups give 98.0" in capsys.readouterr().out

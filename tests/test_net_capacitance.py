# Wiring capacitance of one net

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "net_capacitance.py"
sys.path.insert(0, str(ROOT / "benches"))

import net_capacitance  # noqa: E402

FLAT = """* lna_macro, extracted by Magic
.subckt lna_macro gate_in g1 s1 d1 vss
X0 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 gate_in g1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 d1 g1 2e-14
Cw1 g1 s1 1.5e-14
Cw2 g1 vss 3e-14
Cw3 vss g1 4f
Cw4 g1
+ xcore_rep_s 1.2e-15
Cw5 d1 s1 5.7e-14
.ends lna_macro

.subckt other g1 vss
C0 g1 vss 1e-12
.ends other
"""


def run(tmp_path, text, *args):
    netlist = tmp_path / "flat.spice"
    if text is not None:
        netlist.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), *args],
                          capture_output=True, text=True)


def test_known_netlist_gives_its_sum():
    totals = net_capacitance.by_neighbour(FLAT, "g1", "lna_macro")
    assert totals == pytest.approx({"d1": 20e-15, "s1": 15e-15, "vss": 34e-15, "xcore_rep_s": 1.2e-15})
    assert sum(totals.values()) == pytest.approx(70.2e-15)


def test_command_prints_each_neighbour_and_the_total(tmp_path):
    result = run(tmp_path, FLAT, "g1", "--cell", "lna_macro")
    print(result.stdout)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["vss", "34.00", "fF"]
    assert lines[-1].split() == ["total", "70.20", "fF"]


def test_without_a_cell_every_subcircuit_counts(tmp_path):
    totals = net_capacitance.by_neighbour(FLAT, "g1")
    assert totals["vss"] == pytest.approx(1034e-15)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path, None, "g1")
    assert result.returncode != 0
    assert "net_capacitance:" in result.stderr


@pytest.mark.parametrize("card", ["Cw9 g1 vss", "Cw9 g1 vss 1.2e-15x", "Cw9 g1 vss c=1e-15", "Cw9 g1 vss -1e-15"])
def test_garbled_capacitor_fails(tmp_path, card):
    text = FLAT.replace("Cw5 d1 s1 5.7e-14", card)
    result = run(tmp_path, text, "g1", "--cell", "lna_macro")
    assert result.returncode != 0
    assert "garbled" in result.stderr or "positive" in result.stderr


def test_unknown_net_or_cell_fails(tmp_path):
    assert run(tmp_path, FLAT, "g9", "--cell", "lna_macro").returncode != 0
    assert run(tmp_path, FLAT, "g1", "--cell", "lna_core").returncode != 0


def test_garbled_binary_file_fails(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_bytes(b"\xff\xfe\x00garbage")
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "g1"], capture_output=True, text=True)
    assert result.returncode != 0

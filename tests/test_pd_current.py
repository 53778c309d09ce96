# Power-down current include on known loads

import subprocess
from pathlib import Path

import pytest

from test_trim_search import SPICEINIT, figures

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "pd_current.inc"


def run_loads(folder, vdd_ua, core_ua, raise_pd=True, core_source=True, iref_source=True, iref_ohm=200):
    # Loads in Meg at 1.8 V, and a 1 mA load that only pd switches off
    lines = ["* Power-down current test",
             ".param pd_level=0",
             "Vvdd vdd 0 1.8",
             "Vcore vdd_core 0 1.8" if core_source else "Rcore_tie vdd_core 0 1k",
             "Vpd pd 0 {1.8*pd_level}",
             f"Rvdd_load vdd 0 {1.8 / vdd_ua}Meg",
             f"Rcore_load vdd_core 0 {1.8 / core_ua}Meg",
             "Bawake vdd 0 I=1m*(1-v(pd)/1.8)",
             "Iref 0 iref 50u" if iref_source else "Vref_open iref_drive 0 0",
             f"Rref iref 0 {iref_ohm}"]
    if raise_pd:
        lines += [".control", "alterparam pd_level=1", "reset", ".endc"]
    lines += [f'.include "{INCLUDE}"', ".end"]
    deck = folder / "pd_test.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=60)
    print(f"power-down deck, vdd {vdd_ua} uA, vdd_core {core_ua} uA: exit {done.returncode}")
    for line in done.stdout.splitlines():
        if line.startswith(("pd_current_ua", "iref_pin", "Error")):
            print(f"  {line}")
    return done


# Known answers

@pytest.mark.parametrize("vdd_ua, core_ua", [(0.5, 0.1), (0.1, 0.5)])
def test_both_supplies_add(tmp_path, vdd_ua, core_ua):
    # One supply alone, a swapped sign or a doubled term each miss by at least 0.1 uA
    done = run_loads(tmp_path, vdd_ua, core_ua)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["pd_current_ua"] == pytest.approx(0.6, abs=0.005)
    assert values["iref_pin_mv"] == pytest.approx(10.0, abs=0.01)
    assert values["iref_pin_ua"] == pytest.approx(50.0, abs=0.01)


def test_iref_pin_follows_its_load(tmp_path):
    done = run_loads(tmp_path, 0.5, 0.1, iref_ohm=300)
    assert done.returncode == 0
    assert figures(done.stdout)["iref_pin_mv"] == pytest.approx(15.0, abs=0.01)


# Failures

@pytest.mark.parametrize("change, message", [
    ({"raise_pd": False}, "Error: power-down current found pd at 0 V, not high"),
    ({"core_source": False}, "Error: power-down current is missing"),
    ({"iref_source": False}, "Error: power-down current is missing"),
    ({"iref_ohm": "1e15"}, "Error: power-down current could not average"),
])
def test_bad_deck_stops(tmp_path, change, message):
    done = run_loads(tmp_path, 0.5, 0.1, **change)
    assert done.returncode != 0
    assert message in done.stdout
    assert "pd_current_ua" not in figures(done.stdout)

# Resistance of M1's g1 straps

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import strap_resistance  # noqa: E402


def test_one_tap_a_strap_sees_its_segment_and_stack():
    drop = strap_resistance.average_drop(0.05, {"lower": 1.0, "upper": 1.0}, (1.0, 1e-9), 1.0, taps=[10.0])
    assert drop == pytest.approx((0.05 * 9.5 + 1.0) / 2, rel=1e-6)


def test_stack_of_parallel_cuts():
    assert strap_resistance.stack_resistance({"via1": 9, "via4": 2}) == pytest.approx(0.5 + 0.19)


def test_met4_straps_give_the_earlier_estimate():
    layout = strap_resistance.LAYOUTS["met4 straps"]
    drop = strap_resistance.average_drop(0.047, {"lower": layout["lower"], "upper": layout["upper"]},
                                         layout["joiner"], strap_resistance.stack_resistance(layout["cuts"]))
    print(f"met4 straps: {drop:.3f} ohm")
    assert drop == pytest.approx(0.34, abs=0.005)


def test_command_prints_both_layouts():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "strap_resistance.py")],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "met5 straps" in result.stdout and "gate resistance" in result.stdout

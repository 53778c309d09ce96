# Output match and reverse gain of the S-parameter deck

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from test_trim_search import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "s_params.sp"
CASES = ROOT / "tests" / "cases" / "s_params"
HEADER = ROOT / "tests" / "cases" / "trim" / "header_tt.spice"

BAND = np.linspace(2.40e9, 2.48e9, 41)
WIDE = 0.1e9 * 10 ** (np.arange(101) / 50)
MIXER_FARADS = 0.3e-12
MEASURE = re.compile(r"(\w+)\s+=\s+(\S+)(?:\s+at=\s+(\S+))?")


def standin_s(frequency, case):
    # Y-parameters of the stand-in with the deck's mixer capacitance, then S against 50 ohm
    omega = 2j * np.pi * frequency
    if case == "rising":
        reverse = omega * 0.05e-12
        port2 = 1 / 50 + omega * MIXER_FARADS
    else:
        reverse = np.full_like(omega, 1 / 2000)
        port2 = 1 / (50 + 1 / (omega * 2e-12)) + omega * MIXER_FARADS
    y = np.empty((len(frequency), 2, 2), complex)
    y[:, 0, 0] = 1 / 50 + reverse
    y[:, 0, 1] = -reverse
    y[:, 1, 0] = 20e-3 - reverse
    y[:, 1, 1] = port2 + reverse
    normal = 50 * y
    unit = np.eye(2)
    return np.array([(unit - each) @ np.linalg.inv(unit + each) for each in normal])


def run_deck(folder, case):
    # Replace the cells with the stand-in and point the includes at the benches
    includes = {".include ../ip/lna_macro.spice": "",
                ".include ../ip/lna.spice": f'.include "{CASES / f"lna_{case}.spice"}"',
                ".include lna_bench.inc": f'.include "{ROOT / "benches" / "lna_bench.inc"}"',
                ".include trim_search.inc": f'.include "{ROOT / "benches" / "trim_search.inc"}"'}
    lines = DECK.read_text().splitlines()
    for number, line in enumerate(lines):
        if line.startswith(".include"):
            assert line in includes, f"the deck has an include the test does not know: {line}"
            lines[number] = includes.pop(line)
    assert not includes, f"the deck lost its includes: {list(includes)}"
    lines.insert(1, f'.include "{HEADER}"')

    deck = folder / "s_params_test.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=60)
    print(f"s_params deck on the {case} stand-in: exit {done.returncode}")
    found = {}
    for line in done.stdout.splitlines():
        match = MEASURE.fullmatch(line.strip())
        if match and match[1] in ("trim_code", "s21_db", "s11_db", "s22_db", "s12_db"):
            print(f"  {line.strip()}")
            found[match[1]] = (float(match[2]), float(match[3]) if match[3] else None)
    return done, found


@pytest.mark.parametrize("case, s22_edge, s12_edge", [("rising", 2.48e9, 10e9), ("falling", 2.40e9, 0.1e9)])
def test_worst_output_match_and_reverse_gain(tmp_path, case, s22_edge, s12_edge):
    done, found = run_deck(tmp_path, case)
    assert done.returncode == 0
    assert found["trim_code"][0] == 6

    # Expected worst points of the stand-in
    s22 = 20 * np.log10(np.abs(standin_s(BAND, case)[:, 1, 1]))
    s12 = 20 * np.log10(np.abs(standin_s(WIDE, case)[:, 0, 1]))
    print(f"  expected s22_db {s22.max():.4f} at {BAND[s22.argmax()]:.4g}, s12_db {s12.max():.4f} at {WIDE[s12.argmax()]:.4g}")
    assert BAND[s22.argmax()] == pytest.approx(s22_edge)
    assert WIDE[s12.argmax()] == pytest.approx(s12_edge)

    # The band's edges differ by more than the tolerance, so the wrong edge fails
    assert abs(s22[0] - s22[-1]) > 0.05
    value, where = found["s22_db"]
    assert value == pytest.approx(s22.max(), abs=0.005)
    assert where == pytest.approx(s22_edge, rel=1e-6)
    value, where = found["s12_db"]
    assert value == pytest.approx(s12.max(), abs=0.005)
    assert where == pytest.approx(s12_edge, rel=1e-6)


def test_ports_are_not_swapped(tmp_path):
    # On this stand-in S21 is 17 dB above the greatest S12, and S11 14 dB below S22
    done, found = run_deck(tmp_path, "rising")
    assert done.returncode == 0
    s = standin_s(np.array([2.44e9]), "rising")[0]
    assert found["s21_db"][0] == pytest.approx(20 * np.log10(abs(s[1, 0])), abs=0.005)
    assert found["s22_db"][0] - found["s11_db"][0] > 5
    assert found["s21_db"][0] - found["s12_db"][0] > 15

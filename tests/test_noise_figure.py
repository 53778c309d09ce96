# Noise figure include on known circuits

import math
import subprocess
from pathlib import Path

import pytest

from test_trim_search import SPICEINIT, figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
BAND_EDGES = (2.40e9, 2.48e9)


def run_case(folder, name):
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=60)
    print(f"noise case {name}: exit {done.returncode}")
    for line in done.stdout.splitlines():
        if line.startswith(("nf_db", "Error")):
            print(f"  {line}")
    return done


def tank_nf_db(frequency, capacitance, temp=27.0):
    # Input-referred density of the branch resistor is en * Rs / Zbranch
    reactance = 2 * math.pi * frequency * 10e-9 - 1 / (2 * math.pi * frequency * capacitance)
    factor = 1 + (temp + 273.15) / 290 * 50 * 50 / (50**2 + reactance**2)
    return 10 * math.log10(factor)


# Known answers

@pytest.mark.parametrize("name, expected", [("series_resistor_27c.sp", 3.086), ("series_resistor_85c.sp", 3.493)])
def test_series_resistor(tmp_path, name, expected):
    # F = 1 + T / 290 K for a source-sized resistor before an open output
    done = run_case(tmp_path, name)
    assert done.returncode == 0
    assert figures(done.stdout)["nf_db"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("name, capacitance, worst_edge", [("tank_below_band.sp", 0.52e-12, 0),
                                                           ("tank_above_band.sp", 0.35e-12, 1)])
def test_worst_over_the_band(tmp_path, name, capacitance, worst_edge):
    done = run_case(tmp_path, name)
    assert done.returncode == 0
    edges = [tank_nf_db(frequency, capacitance) for frequency in BAND_EDGES]
    print(f"  expected {edges[0]:.4f} dB at 2.40 GHz, {edges[1]:.4f} dB at 2.48 GHz")

    # The edges differ by far more than the tolerance, so the wrong edge fails
    assert abs(edges[0] - edges[1]) > 0.1
    assert figures(done.stdout)["nf_db"] == pytest.approx(edges[worst_edge], abs=0.002)


# Failures

@pytest.mark.parametrize("name, message", [
    ("no_noise_analysis.sp", "Error: noise figure found no noise1 plot"),
    ("missing_vector.sp", "Error: noise figure has no valid inoise_spectrum"),
    ("unreached_output.sp", "Error: noise figure has no valid inoise_spectrum"),
    ("squared_spectrum.sp", "Error: noise figure needs inoise_spectrum in V/sqrt(Hz)"),
])
def test_bad_spectrum_stops_the_deck(tmp_path, name, message):
    done = run_case(tmp_path, name)
    assert done.returncode != 0
    assert message in done.stdout
    assert "nf_db" not in figures(done.stdout)

# Package bench post script and package include tests

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "package.py"
sys.path.insert(0, str(ROOT / "benches"))

_spec = importlib.util.spec_from_file_location("package", SCRIPT)
package = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(package)

BOLTZMANN = 1.380649e-23
SQRT_LC = math.sqrt(1e-9 / (42 * 2e-15 * 25.15 ** 2))


# Helpers

def write_s2p(path, frequencies, s11, s21, s12=None, s22=None):
    s12 = s21 * 0.01 if s12 is None else s12
    s22 = s11 if s22 is None else s22
    lines = ["!test case", "# Hz S RI R 50"]
    for frequency in frequencies:
        values = [s11, s21, s12, s22]
        lines.append(" ".join([f"{frequency:.6e}"] + [f"{part:.9e}" for value in values
                                                        for part in (complex(value).real, complex(value).imag)]))
    path.write_text("\n".join(lines) + "\n")


def sweeps():
    return {"low": np.geomspace(0.1e9, 0.3e9, 20)[:-1], "mid": np.geomspace(0.3e9, 3e9, 201)[:-1],
            "high": np.geomspace(3e9, 10.2e9, 22)}


def write_case(folder, index, s11=0.1, s21=0.5, s12=0.05, load=12):
    for piece, frequencies in sweeps().items():
        write_s2p(folder / f"package_load{load}_{index}_{piece}.s2p", frequencies, s11, s21, s12)


def write_columns(path, frequencies, values):
    path.write_text("".join(f" {f:.6e}\t{v:.6e}\n" for f, v in zip(frequencies, values)))


def noise_density(nf_db):
    return math.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * 290 * 50)


def write_folder(folder, worst_case=3, nf=(3.0, 3.5), s21=(13.0, 12.0), peaks=None, worst_load=15):
    band = np.linspace(2.40e9, 2.48e9, 41)
    for load in (15, 0, 31):
        for index in range(len(package.CASES)):
            write_case(folder, index, s12=0.4 if (index, load) == (worst_case, worst_load) else 0.05, load=load)
        for coupling, figure_nf, figure_s21 in zip(("0", "0.3"), nf, s21):
            # Codes other than the worst carry a milder band and noise
            milder = 0 if load == worst_load else 1
            write_s2p(folder / f"package_load{load}_band_{coupling}.s2p", band, 10 ** ((-15 - milder) / 20),
                      10 ** ((figure_s21 + milder) / 20))
            write_columns(folder / f"package_load{load}_noise_{coupling}.txt", np.linspace(2.40e9, 2.48e9, 17),
                          [noise_density(figure_nf - 0.5 * milder)] * 17)
    ac = np.geomspace(0.05e9, 10e9, 231)
    peaks = peaks or {}
    for supply in ("core", "vdd"):
        for ground in ("0.1n", "0.3n"):
            for coupling in ("0", "0.3"):
                peak = peaks.get((supply, ground, coupling), 5.0)
                values = 2.0 + (peak - 2.0) * np.exp(-np.log(ac / 0.6e9) ** 2)
                write_columns(folder / f"package_z{supply}_{ground}_{coupling}.txt", ac, values)


def rollett(s11, s21, s12):
    delta = s11 * s11 - s12 * s21
    return (1 - 2 * abs(s11) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)), abs(delta)


# Known answers

def test_worst_k_and_its_case(tmp_path):
    print("package: one case with more feedback gives the worst K")
    write_folder(tmp_path, worst_case=3)
    lines, figures = package.evaluate(tmp_path)
    k, delta = rollett(0.1, 0.5, 0.4)
    assert figures["k_min"] == pytest.approx(k, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-6)
    assert any("worst K in supply 0.5 nH, ground 0.3 nH, coupling 0.3 at load code 15" in line for line in lines)


def test_worst_k_at_each_end_of_the_load_trim(tmp_path):
    print("package: the worst K is found at load code 0 and at load code 31")
    for load in (0, 31):
        for stale in tmp_path.iterdir():
            stale.unlink()
        write_folder(tmp_path, worst_case=6, worst_load=load)
        lines, figures = package.evaluate(tmp_path)
        assert figures["k_min"] == pytest.approx(rollett(0.1, 0.5, 0.4)[0], rel=1e-6)
        assert any(f"coupling 0 at load code {load}" in line and "worst K" in line for line in lines)


def test_band_and_noise_at_the_ends_of_the_load_trim(tmp_path):
    print("package: band and noise are read at every load code")
    write_folder(tmp_path, nf=(3.0, 3.5), s21=(13.0, 12.0), worst_load=31)
    figures = package.evaluate(tmp_path)[1]
    assert figures["nf_db"] == pytest.approx(3.5, abs=1e-6)
    assert figures["s21_db"] == pytest.approx(12.0, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(-15.0, abs=1e-6)


def test_worst_k_in_a_later_case(tmp_path):
    write_folder(tmp_path, worst_case=9)
    lines, figures = package.evaluate(tmp_path)
    assert figures["k_min"] == pytest.approx(rollett(0.1, 0.5, 0.4)[0], rel=1e-6)
    assert any("worst K in supply 3 nH, ground 0.1 nH, coupling 0.3" in line for line in lines)


def test_unstable_case_reads_below_one(tmp_path):
    write_folder(tmp_path)
    write_case(tmp_path, 5, s11=0.6, s21=2.0, s12=0.3, load=15)
    lines, figures = package.evaluate(tmp_path)
    k, delta = rollett(0.6, 2.0, 0.3)
    assert k < 1
    assert figures["k_min"] == pytest.approx(k, rel=1e-6)


def test_band_and_noise_take_the_worst_in_both_orders(tmp_path):
    write_folder(tmp_path, nf=(3.0, 3.5), s21=(13.0, 12.0))
    figures = package.evaluate(tmp_path)[1]
    assert figures["nf_db"] == pytest.approx(3.5, abs=1e-6)
    assert figures["s21_db"] == pytest.approx(12.0, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(-15.0, abs=1e-6)
    write_folder(tmp_path, nf=(3.5, 3.0), s21=(12.0, 13.0))
    figures = package.evaluate(tmp_path)[1]
    assert figures["nf_db"] == pytest.approx(3.5, abs=1e-6)
    assert figures["s21_db"] == pytest.approx(12.0, abs=1e-6)


def test_noise_figure_of_a_known_density(tmp_path):
    print("package: a density of sqrt(4kT 50) is F = 2, 3.01 dB")
    path = tmp_path / "noise.txt"
    write_columns(path, np.linspace(2.40e9, 2.48e9, 17), [math.sqrt(4 * BOLTZMANN * 290 * 50)] * 17)
    assert package.noise_figure(path) == pytest.approx(10 * math.log10(2), abs=1e-5)


def test_supply_ratio_against_sqrt_l_over_c(tmp_path):
    print("package: the supply peak is divided by sqrt(L/C) of 1 nH and 53 pF")
    for peaks in ({("core", "0.3n", "0.3"): 2 * SQRT_LC, ("vdd", "0.1n", "0"): SQRT_LC},
                  {("core", "0.3n", "0.3"): SQRT_LC, ("vdd", "0.1n", "0"): 2 * SQRT_LC}):
        write_folder(tmp_path, peaks=peaks)
        assert package.evaluate(tmp_path)[1]["zsupply_q"] == pytest.approx(2.0, rel=1e-3)
    assert SQRT_LC == pytest.approx(4.338, abs=1e-3)


def test_main_prints_the_figures(tmp_path):
    write_folder(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = re.findall(r"^(\w+) = ", result.stdout, flags=re.M)
    assert names == ["k_min", "delta_max", "zsupply_q", "s11_db", "s21_db", "nf_db"]


# Missing and garbled input

def test_missing_case_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "package_load15_7_mid.s2p").unlink()
    with pytest.raises(package.PackageError, match="package_load15_7_mid"):
        package.evaluate(tmp_path)


def test_missing_load_code_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "package_load31_noise_0.txt").unlink()
    with pytest.raises(package.PackageError, match="package_load31_noise_0.txt is missing"):
        package.evaluate(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_folder(tmp_path)
    write_s2p(tmp_path / "package_load0_0_high.s2p", np.geomspace(3e9, 9.5e9, 20), 0.1, 0.5, 0.05)
    with pytest.raises(package.PackageError, match="not 0.1 to 10 GHz"):
        package.evaluate(tmp_path)


def test_garbled_noise_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "package_load15_noise_0.3.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(package.PackageError, match="not numeric"):
        package.evaluate(tmp_path)


def test_missing_supply_probe_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "package_zvdd_0.3n_0.txt").unlink()
    with pytest.raises(package.PackageError, match="missing"):
        package.evaluate(tmp_path)


def test_main_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "package:" in result.stderr


# Package and board includes

def elements(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0].upper() in "VLKR" and not line.startswith("*"):
            found[fields[0].lower()] = fields[1:]
    return found


def test_package_ties_mixgnd_to_the_macro_vss():
    print("package: the mixer's reference is the die's vss, not the board's ground")
    parts = elements(ROOT / "benches" / "package.inc")
    ties = [nodes for name, nodes in parts.items() if name.startswith("v") and set(nodes[:2]) == {"mixgnd", "vss"}]
    assert ties and ties[0][2] == "0"
    assert not any("mixgnd" in nodes[:2] and ("0" in nodes[:2] or "rfgnd" in nodes[:2]) for nodes in parts.values())


def test_package_gives_every_bonded_pin_its_own_bondwire():
    parts = elements(ROOT / "benches" / "package.inc")
    wires = {name: nodes[:2] for name, nodes in parts.items() if name.startswith("l")}
    pins = sorted(node for nodes in wires.values() for node in nodes if node in {"vdd", "vdd_core", "vss", "vss_in"})
    assert pins == ["vdd", "vdd_core", "vss", "vss_in"]
    assert ["rfgnd", "package_ground"] in wires.values()


def test_benches_name_their_references():
    for deck in ("s_params.sp", "noise.sp", "function.sp", "pd_current.sp", "package.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert not re.search(r"^(Vport\d|Rsource|Vsource|Rmixer|Cmixer)\s+\S+\s+0\s", text, flags=re.M), deck
    assert "v(rfout, mixgnd)" in (ROOT / "benches" / "noise.sp").read_text()

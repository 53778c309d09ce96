#!/usr/bin/env python3
# LNA in a package, figures of the package bench

import math
import os
import sys
from pathlib import Path

import numpy as np

import load_trim
import stability

SUPPLIES_H = (0.5e-9, 1e-9, 3e-9)
GROUNDS_H = (0.1e-9, 0.3e-9)
COUPLINGS = (0, 0.3)
CASES = [(supply, ground, coupling) for supply in SUPPLIES_H for ground in GROUNDS_H for coupling in COUPLINGS]
PIECES = ("low", "mid", "high")

# Load codes of the stability, band and noise cases, the default code first
LOAD_CODES = (load_trim.DEFAULT_CODE, 0, 31)

# Decoupling of each supply pin: 42 MIM units of 25 um at the kit's nominal 2 fF/um2 and 0.15 um of edge growth
DECOUPLING_F = 42 * 2e-15 * (25 + 0.15) ** 2
PROBE_BONDWIRE_H = 1e-9

BAND_HZ = (2.40e9, 2.48e9)
CENTRE_HZ = 2.44e9
NOISE_POINTS = 17
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0
SOURCE_OHMS = 50.0


class PackageError(Exception):
    pass


def case_name(case):
    supply, ground, coupling = case
    return f"supply {supply * 1e9:g} nH, ground {ground * 1e9:g} nH, coupling {coupling:g}"


def read_sweep(folder, load, index):
    """One package case's three sweeps as frequency and S, in rising frequency."""
    frequencies = []
    parameters = []
    for piece in PIECES:
        path = folder / f"package_load{load}_{index}_{piece}.s2p"
        try:
            network = stability.read_network(path)
        except stability.StabilityError as error:
            raise PackageError(f"{path.name}: {error}") from None
        frequencies.append(network.f)
        parameters.append(network.s)
    frequency = np.concatenate(frequencies)
    s = np.concatenate(parameters)
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[order]
    keep = np.concatenate([[True], np.diff(frequency) > frequency[1:] * 1e-9])
    return frequency[keep], s[keep]


def stability_figures(frequency, s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise PackageError(f"S12 S21 is zero at {frequency[loop == 0][0] / 1e9:.4g} GHz, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + loop)
    return k, np.abs(delta), mu


def check_span(frequency, name):
    if frequency[0] > stability.BAND_LOW_HZ * (1 + stability.EDGE_TOLERANCE) or \
            frequency[-1] < stability.BAND_HIGH_HZ * (1 - stability.EDGE_TOLERANCE):
        raise PackageError(f"{name} spans {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, not 0.1 to 10 GHz")
    mid = (frequency >= 0.3e9 * (1 - 1e-6)) & (frequency <= 3e9 * (1 + 1e-6))
    if mid.sum() < 200:
        raise PackageError(f"{name} holds {mid.sum()} points from 0.3 to 3 GHz, at least 200 are needed")


def read_columns(path, rows=None):
    """A two-column wrdata file as frequency and value."""
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise PackageError(f"{path.name} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PackageError(f"{path.name} cannot be read ({error})") from None
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise PackageError(f"{path.name} line {number} is not numeric") from None
        if len(numbers) != 2 or not all(math.isfinite(value) for value in numbers):
            raise PackageError(f"{path.name} line {number} does not hold a frequency and a finite value")
        values.append(numbers)
    if not values or (rows is not None and len(values) != rows):
        raise PackageError(f"{path.name} holds {len(values)} rows, expected {rows if rows else 'some'}")
    table = np.array(values)
    return table[:, 0], table[:, 1]


def band_figures(path):
    try:
        network = stability.read_network(path)
    except stability.StabilityError as error:
        raise PackageError(f"{path.name}: {error}") from None
    frequency = network.f
    inside = (frequency >= BAND_HZ[0] * (1 - 1e-6)) & (frequency <= BAND_HZ[1] * (1 + 1e-6))
    if inside.sum() < 10:
        raise PackageError(f"{path.name} holds {inside.sum()} points in the band")
    centre = np.argmin(np.abs(frequency - CENTRE_HZ))
    if abs(frequency[centre] - CENTRE_HZ) > 1e6:
        raise PackageError(f"{path.name} has no point at 2.44 GHz")
    s11 = 20 * np.log10(np.abs(network.s[inside, 0, 0]).max())
    s21 = 20 * np.log10(np.abs(network.s[centre, 1, 0]))
    return s11, s21


def noise_figure(path):
    frequency, density = read_columns(path, NOISE_POINTS)
    if np.any(density <= 0) or np.any(density >= 1e-6):
        raise PackageError(f"{path.name} holds an input noise outside 0 to 1 uV/sqrt(Hz)")
    factor = 1 + density ** 2 / (4 * BOLTZMANN * NOISE_KELVIN * SOURCE_OHMS)
    return 10 * math.log10(factor.max())


def supply_peak(path):
    frequency, impedance = read_columns(path)
    if frequency[0] > 0.1e9 or frequency[-1] < 10e9 * (1 - 1e-6) or len(frequency) < 100:
        raise PackageError(f"{path.name} does not cover 0.1 to 10 GHz at 100 points a decade")
    if np.any(impedance <= 0):
        raise PackageError(f"{path.name} holds an impedance that is not positive")
    index = int(np.argmax(impedance))
    return impedance[index], frequency[index]


def evaluate(folder):
    folder = Path(folder)
    lines = []

    # Stability over every package case and load code
    k_worst = (math.inf, None, None, None)
    delta_worst = (-math.inf, None, None, None)
    for load in LOAD_CODES:
        for index, case in enumerate(CASES):
            frequency, s = read_sweep(folder, load, index)
            check_span(frequency, f"load code {load} case {index}")
            k, delta, mu = stability_figures(frequency, s)
            lines.append(f"package load code {load} case {index} ({case_name(case)}): K {k.min():.4g} at "
                         f"{frequency[k.argmin()] / 1e9:.4g} GHz, |Delta| {delta.max():.4g}, mu {mu.min():.4g} at "
                         f"{frequency[mu.argmin()] / 1e9:.4g} GHz")
            if k.min() < k_worst[0]:
                k_worst = (float(k.min()), case, float(frequency[k.argmin()]), load)
            if delta.max() > delta_worst[0]:
                delta_worst = (float(delta.max()), case, float(frequency[delta.argmax()]), load)

    # Band and noise at 1 nH and 0.3 nH
    s11_worst = -math.inf
    s21_worst = math.inf
    nf_worst = -math.inf
    for load in LOAD_CODES:
        for coupling in ("0", "0.3"):
            s11, s21 = band_figures(folder / f"package_load{load}_band_{coupling}.s2p")
            nf = noise_figure(folder / f"package_load{load}_noise_{coupling}.txt")
            lines.append(f"package band, load code {load}, coupling {coupling}: S11 {s11:.3f} dB, "
                         f"S21 {s21:.3f} dB, NF {nf:.3f} dB")
            s11_worst, s21_worst, nf_worst = max(s11_worst, s11), min(s21_worst, s21), max(nf_worst, nf)

    # Supply impedance against sqrt(L/C) of the 1 nH bondwire and the decoupling
    characteristic = math.sqrt(PROBE_BONDWIRE_H / DECOUPLING_F)
    ratio_worst = -math.inf
    for supply in ("core", "vdd"):
        for ground in ("0.1n", "0.3n"):
            for coupling in ("0", "0.3"):
                peak, at = supply_peak(folder / f"package_z{supply}_{ground}_{coupling}.txt")
                lines.append(f"package supply {supply}, ground {ground}, coupling {coupling}: "
                             f"peak {peak:.3f} ohm at {at / 1e9:.4g} GHz")
                ratio_worst = max(ratio_worst, peak / characteristic)

    lines.append(f"package: worst K in {case_name(k_worst[1])} at load code {k_worst[3]}, "
                 f"{k_worst[2] / 1e9:.4g} GHz")
    lines.append(f"package: worst |Delta| in {case_name(delta_worst[1])} at load code {delta_worst[3]}, "
                 f"{delta_worst[2] / 1e9:.4g} GHz")
    lines.append(f"package: sqrt(L/C) is {characteristic:.3f} ohm for 1 nH and {DECOUPLING_F * 1e12:.2f} pF")
    figures = {"k_min": k_worst[0], "delta_max": delta_worst[0], "zsupply_q": ratio_worst,
               "s11_db": s11_worst, "s21_db": s21_worst, "nf_db": nf_worst}
    return lines, figures


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) > 1:
        print("usage: package.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("package: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2

    print(f"package: reading {folder}", flush=True)
    try:
        lines, figures = evaluate(folder)
    except PackageError as error:
        print(f"package: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

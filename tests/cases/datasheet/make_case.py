#!/usr/bin/env python3
# Synthetic linearity run folder

import csv
import json
import math
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "linearity"
CORNER = "tt"
A1 = 2.8
A3 = -10.0
A5 = 0.0
SOURCE_OHMS = 50.0
STAIRCASE_DBM = [-40 + 2 * step for step in range(6)]
COMPRESSION_DBM = [-28 + 2 * step for step in range(12)]
HEADER = ["kind", "level_dbm", "x_amplitude_v", "fundamental_v", "phase_deg"]


def amplitude(level_dbm):
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def level(amplitude_v):
    return 10 * math.log10(amplitude_v**2 / (8 * SOURCE_OHMS) / 1e-3)


def fundamental(x):
    return A1 * x + 0.75 * A3 * x**3 + 0.625 * A5 * x**5


def main():
    folder = FOLDER / CORNER
    folder.mkdir(parents=True, exist_ok=True)

    # Write the swept points of the cubic
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for kind, levels in (("staircase", STAIRCASE_DBM), ("compression", COMPRESSION_DBM)):
            for level_dbm in levels:
                x = amplitude(level_dbm)
                writer.writerow([kind, f"{level_dbm:.3f}", f"{x:.9e}", f"{fundamental(x):.9e}", "0.000"])

    # Solve the cubic for IIP3 and the 1 dB compression point
    iip3_amplitude = math.sqrt(4 / 3 * A1 / abs(A3))
    p1db_amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(A3) / A1))
    s21_db = 20 * math.log10(2 * A1)
    fit = {"corner": CORNER, "a1": A1, "a3": A3, "a5": A5,
           "iip3_dbm": round(level(iip3_amplitude), 4), "p1db_dbm": round(level(p1db_amplitude), 4),
           "s21_sp_db": round(s21_db, 4), "s21_model_db": round(s21_db, 4), "s21_error_db": 0.0,
           "top_level_dbm": STAIRCASE_DBM[-1]}
    (folder / "fit.json").write_text(json.dumps(fit, indent=2) + "\n")
    print(f"make_case: wrote {folder}, IIP3 {fit['iip3_dbm']} dBm, P1dB {fit['p1db_dbm']} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())

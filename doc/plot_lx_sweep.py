#!/usr/bin/env python3
"""Lx sweep plot"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(source, target):
    # Read the sweep table
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plot_lx_sweep: {source} holds no rows")
    lx = [float(row["lx_nh"]) for row in rows]
    s21 = [float(row["s21_db"]) for row in rows]
    s11 = [float(row["s11_db"]) for row in rows]
    nf = [float(row["nf_db"]) for row in rows]

    # Draw gain and match on the left, noise on the right
    figure, gain_axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    gain_axis.plot(lx, s21, "o-", label="S21 at 2.44 GHz")
    gain_axis.plot(lx, s11, "s-", label="S11, worst in band")
    gain_axis.set_xlabel("Lx (nH)")
    gain_axis.set_ylabel("dB")
    gain_axis.grid(True, alpha=0.3)
    noise_axis = gain_axis.twinx()
    noise_axis.plot(lx, nf, "^-", color="tab:red", label="NF, worst in band")
    noise_axis.set_ylabel("NF (dB)")
    gain_axis.axvline(2.5, color="gray", linestyle="--")
    lines = gain_axis.get_lines()[:2] + noise_axis.get_lines()
    gain_axis.legend(lines, [line.get_label() for line in lines], loc="center right", fontsize=8)
    gain_axis.set_title("Interstage coil sweep, tt, schematic")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_lx_sweep: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lx_sweep.py SWEEP.csv PLOT.png")
    main(sys.argv[1], sys.argv[2])

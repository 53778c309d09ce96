#!/usr/bin/env python3
# Two-tone check of the cubic model on the transistors

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import linearity  # noqa: E402
from benches import linearity_fit as fit  # noqa: E402

# 10 MHz apart, so 100 ns holds whole periods of every tone and product
LOW_HZ = 2.44e9
SPACING_HZ = 10e6
WINDOW_S = 100e-9
RING_IN_S = 20e-9


def conditions(header):
    text = header.read_text()
    vdd = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    temp = re.findall(r"(?m)^\.temp\s+(\S+)", text)
    if len(vdd) != 1 or len(temp) != 1:
        raise linearity.BenchError(f"{header} gives {len(vdd)} supplies and {len(temp)} temperatures, not one each")
    return float(vdd[0]), float(temp[0])


def deck(run, cells, code, level_dbm):
    amplitude = fit.amplitude_from_dbm(level_dbm)
    step = 1.0 / (LOW_HZ * fit.POINTS_PER_PERIOD)
    count = round(WINDOW_S / step)
    stop = RING_IN_S + (count + 2) * step
    lines = [f"Vlow source middle dc 0 sin(0 {amplitude!r} {LOW_HZ!r})",
             f"Vhigh middle 0 dc 0 sin(0 {amplitude!r} {LOW_HZ + SPACING_HZ!r})",
             "Rsource source rfin 50", *linearity.LOADS]
    control = [".control", "op",
               "let meas_vdd = v(vdd)", "let meas_temp = v(meas_temp)", "print meas_vdd meas_temp",
               "save v(rfout)", f"tran {step!r} {stop!r} {RING_IN_S!r} {step!r}",
               "linearize v(rfout)", "wrdata two_tone.dat v(rfout)", ".endc"]
    return linearity.deck_text(f"* LNA two-tone check, {level_dbm:g} dBm a tone", run, cells, lines, control,
                               code), step, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 on the schematic against the model's.")
    parser.add_argument("folder", help="run folder of the linearity bench at one corner")
    parser.add_argument("--level", type=float, default=-30.0, help="available power a tone, dBm")
    options = parser.parse_args(argv)
    folder = Path(options.folder).resolve()
    try:
        results = json.loads((folder / "fit.json").read_text())
        vdd, temp = conditions(folder / "header.spice")
        run = SimpleNamespace(header=folder / "header.spice", vdd=vdd, temp=temp, iref_scale=1.0)
        text, step, count = deck(run, folder / "schematic_cells.spice", int(results["trim_code"]), options.level)
        print(f"two tones at {options.level:g} dBm, {vdd:g} V, {temp:g} C, code {results['trim_code']}", flush=True)
        output = linearity.simulate(folder / "two_tone", "two_tone", text, dict(os.environ))
        linearity.check_conditions(output, run, "of the two-tone run")
        data = fit.read_wrdata(folder / "two_tone" / "two_tone.dat", columns=2)
        amplitude = {name: abs(fit.tone(data[:, 0], data[:, 1], frequency, step, count))
                     for name, frequency in (("low", LOW_HZ), ("high", LOW_HZ + SPACING_HZ),
                                             ("low_product", LOW_HZ - SPACING_HZ),
                                             ("high_product", LOW_HZ + 2 * SPACING_HZ))}
    except (OSError, KeyError, ValueError, linearity.BenchError, linearity.TesterError, fit.LinearityError) as error:
        print(f"two-tone check failed: {error}", file=sys.stderr)
        return 1
    sides = [options.level + 10 * math.log10(amplitude[tone] / amplitude[product])
             for tone, product in (("low", "low_product"), ("high", "high_product"))]
    worst = min(sides)
    print(f"two_tone_iip3_dbm = {worst:.4f}")
    print(f"model_iip3_dbm = {results['iip3_dbm']:.4f}")
    print(f"model_minus_two_tone_db = {results['iip3_dbm'] - worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# LNA datasheet plots

import argparse
import csv
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import load_trim  # noqa: E402
import package  # noqa: E402
import stability  # noqa: E402
from benches import linearity_fit  # noqa: E402
from trim.procedure import CODES, TARGET, WINDOW  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PLOTS = ["sparams", "stability", "package", "load_trim", "linearity", "bias", "power_up"]
SPEC_FOLDER = ROOT / "build" / "signoff" / "lna" / "spec"
DESIGN_FOLDER = ROOT / "build" / "datasheet"
DOC_FOLDER = ROOT / "doc"
DESIGN_COMMAND = "signoff sim benches/design/datasheet.toml bias_sweep --corner CORNER --out {folder}/bias_sweep_CORNER"

# The sign-off runs the trim rows at tt, ss_cold and ff_cold only, because ss_hot trims at the
# same 27 C and 1.8 V as ss_cold.
TRIM_CORNERS = ["tt", "ss_cold", "ff_cold"]

BAND_HZ = (2.40e9, 2.48e9)
WIDE_HZ = (0.1e9, 10e9)
LOAD_OHMS = 50.0
FIGURE_INCHES = (6.4, 4.2)
DPI = 100
FOOTNOTE_CHARACTERS = 170

# Agreement of a data file with the figure that the same run printed
PRINTED_DB = 0.005
PRINTED_RELATIVE = 1e-4
PRINTED_MA = 0.01
EDGE_NS = 1.0

# A fit must pass through its own staircase points within this
FIT_DB = 0.2
LEVEL_DB = 0.01

COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
SCALE_STYLES = {0.8: "--", 1.0: "-", 1.2: ":"}
SWEEP_HEADER = ["kind", "level_dbm", "x_amplitude_v", "fundamental_v", "phase_deg"]
SWEEP_KINDS = ("staircase", "compression")
FIT_NUMBERS = ["a1", "a3", "a5", "iip3_dbm", "p1db_dbm", "s21_sp_db", "s21_model_db", "s21_error_db",
               "top_level_dbm"]
DATE_KEYS = ("date", "started", "finished")

TRIM_HEADER = re.compile(r"^trim tester: corner (\S+), (\S+) V, (\S+) C, iref_scale (\S+), seed (\S+)$")
TRIM_CODE = re.compile(r"^code (\d+): (\S+) mA$")
TRIM_CHOSEN = re.compile(r"^search at \S+ V and \S+ C ended on code (\d+), \S+ mA$")


class PlotError(Exception):
    pass


@dataclass
class Source:
    folder: Path
    command: str
    date: str = ""

    def footnote(self, what):
        text = f"{what}: {self.command}, run folder {shown(self.folder)}"
        return f"{text}, {self.date}" if self.date else text


@dataclass
class TrimCurve:
    corner: str
    iref_scale: float
    currents_ma: np.ndarray
    code: int
    folder: Path


def say(text):
    print(f"plot_datasheet: {text}", flush=True)


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def color(corner, index):
    return COLORS.get(corner, f"C{4 + index}")


# Reading the run folders

def need_file(path):
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where} holds '{text}' where a number belongs") from None
    if not math.isfinite(value):
        raise PlotError(f"{where} holds '{text}', which is not a finite number")
    return value


def printed_figure(path, name):
    # Take the one line 'name = value' that the run printed, as signoff reads it
    need_file(path)
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    values = [match.group(1) for line in path.read_text(errors="replace").splitlines()
              if (match := pattern.match(line))]
    if len(values) != 1:
        raise PlotError(f"{shown(path)} prints {name} {len(values)} times, expected once")
    return number(values[0], f"{shown(path)}, {name}")


def run_source(folder, command=None):
    # Find the report of a signoff run in the folder or above it
    folder = Path(folder).resolve()
    report = None
    for candidate in [folder, *folder.parents]:
        if (candidate / "report.json").is_file():
            report = candidate / "report.json"
            break
        if candidate == ROOT:
            break
    if report is None:
        return Source(folder, command or "command not recorded")

    # Read the configuration name and the date, if the report holds one
    try:
        data = json.loads(report.read_text())
        name = data["name"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{shown(report)} is garbled ({error})") from None
    if not isinstance(name, str) or not name:
        raise PlotError(f"{shown(report)} names no configuration")
    date = next((str(data[key]) for key in DATE_KEYS if isinstance(data.get(key), str) and data[key]), "")
    return Source(folder, command or f"signoff run signoff/{name}.toml", date)


def read_table(path, vectors, names=None):
    # Read a wrdata file, with a header line when names are given, else as scale and value pairs
    need_file(path)
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if names is not None:
        if not lines or lines[0] != names:
            found = " ".join(lines[0]) if lines else "nothing"
            raise PlotError(f"{shown(path)} begins with '{found}', expected '{' '.join(names)}'")
        lines = lines[1:]
    width = 1 + vectors if names is not None else 2 * vectors
    rows = []
    for index, fields in enumerate(lines, start=2 if names is not None else 1):
        if len(fields) != width:
            raise PlotError(f"{shown(path)} row {index} holds {len(fields)} numbers, expected {width}")
        rows.append([number(field, f"{shown(path)} row {index}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{shown(path)} holds {len(rows)} rows, at least 2 are needed")
    table = np.array(rows)

    # Check that every pair shares the scale
    if names is None:
        scale = table[:, 0]
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], scale):
                raise PlotError(f"{shown(path)} holds vectors on different scales")
        columns = [table[:, column] for column in range(1, width, 2)]
    else:
        scale = table[:, 0]
        columns = [table[:, column] for column in range(1, width)]
    if not np.all(np.diff(scale) > 0):
        raise PlotError(f"{shown(path)} does not raise its scale on every row")
    return scale, columns


def check_span(path, frequency, low, high):
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise PlotError(f"{shown(path)} spans {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, "
                        f"which does not cover {low / 1e9:.4g} to {high / 1e9:.4g} GHz")


def read_network(path):
    need_file(path)
    try:
        return stability.read_network(path)
    except stability.StabilityError as error:
        raise PlotError(f"{shown(path)}: {error}") from None


def decibels(values):
    return 20 * np.log10(np.abs(values))


# Stability

def edwards_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


# Linearity

def available_dbm(amplitude_v):
    return np.vectorize(linearity_fit.dbm_from_amplitude, otypes=[float])(amplitude_v)


def source_amplitude(level_dbm):
    return np.vectorize(linearity_fit.amplitude_from_dbm, otypes=[float])(level_dbm)


def output_dbm(amplitude_v):
    return 10 * np.log10(np.asarray(amplitude_v) ** 2 / (2 * LOAD_OHMS) / 1e-3)


def model_fundamental(fit, x):
    return fit["a1"] * x + 0.75 * fit["a3"] * x**3 + 0.625 * fit["a5"] * x**5


def third_order(fit, x):
    return 0.75 * abs(fit["a3"]) * x**3


def intercept(fit):
    input_dbm = linearity_fit.cubic_iip3_dbm(fit["a1"], fit["a3"])
    return input_dbm, float(output_dbm(fit["a1"] * linearity_fit.amplitude_from_dbm(input_dbm)))


def construction_lines(fit, levels_dbm):
    x = source_amplitude(levels_dbm)
    return output_dbm(fit["a1"] * x), output_dbm(third_order(fit, x))


def read_sweep(path):
    need_file(path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        rows = [row for row in reader if row]
    if not rows or rows[0] != SWEEP_HEADER:
        found = ",".join(rows[0]) if rows else "nothing"
        raise PlotError(f"{shown(path)} begins with '{found}', expected '{','.join(SWEEP_HEADER)}'")

    sweep = {kind: [] for kind in SWEEP_KINDS}
    for index, row in enumerate(rows[1:], start=2):
        where = f"{shown(path)} row {index}"
        if len(row) != len(SWEEP_HEADER):
            raise PlotError(f"{where} holds {len(row)} fields, expected {len(SWEEP_HEADER)}")
        if row[0] not in sweep:
            raise PlotError(f"{where} is of kind '{row[0]}', expected staircase or compression")
        level, x, fundamental = (number(field, where) for field in row[1:4])
        number(row[4], where)
        if x <= 0 or fundamental <= 0:
            raise PlotError(f"{where} holds an amplitude that is not positive")

        # Hold the level to x^2 / (8 * 50 ohm), so a wrong unit or a peak-to-peak amplitude fails
        if abs(float(available_dbm(x)) - level) > LEVEL_DB:
            raise PlotError(f"{where} gives {level:g} dBm for a source amplitude of {x:g} V, "
                            f"which is {float(available_dbm(x)):.3f} dBm")
        sweep[row[0]].append((level, x, fundamental))

    if len(sweep["staircase"]) < 3:
        raise PlotError(f"{shown(path)} holds {len(sweep['staircase'])} staircase points, at least 3 are needed")
    points = {kind: np.array(sorted(values)).reshape(-1, 3) for kind, values in sweep.items()}
    for kind, table in points.items():
        if len(table) and not np.all(np.diff(table[:, 0]) > 0):
            raise PlotError(f"{shown(path)} repeats a {kind} level")
    return points


def read_fit(path, corner):
    need_file(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{shown(path)} is garbled ({error})") from None
    if not isinstance(data, dict):
        raise PlotError(f"{shown(path)} holds no object")
    if data.get("corner") != corner:
        raise PlotError(f"{shown(path)} is of corner {data.get('corner')!r}, expected {corner}")
    fit = {}
    for key in FIT_NUMBERS:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{shown(path)} holds {key} = {value!r}, expected a finite number")
        fit[key] = float(value)
    if fit["a1"] <= 0 or fit["a3"] == 0:
        raise PlotError(f"{shown(path)} holds a1 = {fit['a1']:g} and a3 = {fit['a3']:g}, "
                        "so the fit has no gain or no intercept")
    return fit


# Trim logs

def read_trim_log(path):
    need_file(path)
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    where = shown(path)

    # Read the conditions of the run
    header = next((match for line in lines if (match := TRIM_HEADER.match(line))), None)
    if header is None:
        raise PlotError(f"{where} holds no trim tester line with corner and iref_scale")
    corner, seed = header.group(1), header.group(5)
    iref_scale = number(header.group(4), f"{where}, iref_scale")

    # Read one current for every code
    currents = {}
    for line in lines:
        match = TRIM_CODE.match(line)
        if not match:
            continue
        code = int(match.group(1))
        if code >= CODES:
            raise PlotError(f"{where} reads code {code}, the DAC has codes 0 to {CODES - 1}")
        if code in currents:
            raise PlotError(f"{where} reads code {code} twice")
        current = number(match.group(2), f"{where}, code {code}")
        if current < 0:
            raise PlotError(f"{where} reads {current:g} mA at code {code}")
        currents[code] = current
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise PlotError(f"{where} holds no reading for code {', '.join(map(str, missing))}")

    # Read the code that the search ended on
    chosen = [int(match.group(1)) for line in lines if (match := TRIM_CHOSEN.match(line))]
    if len(chosen) != 1 or not 0 <= chosen[0] < CODES:
        raise PlotError(f"{where} holds {len(chosen)} search results, expected one")
    curve = TrimCurve(corner, iref_scale, np.array([currents[code] for code in range(CODES)]), chosen[0],
                      path.parent)
    return curve, seed


def read_trim_runs(folder, corners):
    if not folder.is_dir():
        raise PlotError(f"{shown(folder)} is missing")
    curves = {}
    samples = 0
    for corner in corners:
        runs = sorted(path for path in folder.iterdir()
                      if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
        for run in runs:
            curve, seed = read_trim_log(run / "command.log")
            if curve.corner != corner:
                continue
            if seed != "none":
                samples += 1
                continue

            # Keep one curve for every corner and scale, and hold repeats to it
            key = (corner, round(curve.iref_scale, 6))
            if key in curves:
                spread = np.max(np.abs(curves[key].currents_ma - curve.currents_ma))
                if spread > PRINTED_MA or curves[key].code != curve.code:
                    raise PlotError(f"{shown(run)} and {shown(curves[key].folder)} trim {corner} at iref_scale "
                                    f"{curve.iref_scale:g} to different readings")
                continue
            curves[key] = curve
        if not any(key[0] == corner for key in curves):
            raise PlotError(f"{shown(folder)} holds no trim run at corner {corner}")
    say(f"read {len(curves)} trim runs, left out {samples} mismatch samples")
    return [curves[key] for key in sorted(curves, key=lambda key: (corners.index(key[0]), key[1]))]


# Figures

def new_figure(rows, columns, **options):
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6})
    return plt.subplots(rows, columns, figsize=FIGURE_INCHES, dpi=DPI, **options)


def finish(figure, lines, path):
    # Leave room at the bottom for the footnote that names the runs
    lines = [part for line in lines for part in textwrap.wrap(line, FOOTNOTE_CHARACTERS, subsequent_indent="  ")]
    height = 0.022 * len(lines) + 0.01
    figure.text(0.01, 0.008, "\n".join(lines), fontsize=5, color="0.35", va="bottom", ha="left")
    figure.tight_layout(rect=(0, height, 1, 1), pad=0.4, h_pad=0.6, w_pad=0.6)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"wrote {shown(path)}")


def corner_legend(axis, corners, **options):
    handles = [plt.Line2D([], [], color=color(corner, index)) for index, corner in enumerate(corners)]
    axis.legend(handles, corners, **options)


def draw_sparams(options):
    spec = options.spec
    data = {}
    for corner in options.corners:
        folder = spec / "s_params" / corner
        wide = read_network(folder / "lna.s2p")
        band = read_network(folder / "lna_band.s2p")
        check_span(folder / "lna.s2p", wide.f, *WIDE_HZ)
        check_span(folder / "lna_band.s2p", band.f, *BAND_HZ)

        # Hold the band file to the figures of the same run
        s21_band = decibels(band.s[:, 1, 0])
        s11_band = decibels(band.s[:, 0, 0])
        s21_centre = float(np.interp(2.44e9, band.f, s21_band))
        s21_printed = printed_figure(folder / "run.log", "s21_db")
        s11_printed = printed_figure(folder / "run.log", "s11_db")
        if abs(s21_centre - s21_printed) > PRINTED_DB or abs(np.max(s11_band) - s11_printed) > PRINTED_DB:
            raise PlotError(f"{shown(folder / 'lna_band.s2p')} gives S21 {s21_centre:.3f} dB and S11 "
                            f"{np.max(s11_band):.3f} dB, but the run printed {s21_printed:.3f} and "
                            f"{s11_printed:.3f} dB")

        # Read F, and hold its worst to the printed nf_db
        noise_path = spec / "noise" / corner / "noise_figure.txt"
        frequency, (factor,) = read_table(noise_path, 1)
        check_span(noise_path, frequency, *BAND_HZ)
        if np.any(factor < 1):
            raise PlotError(f"{shown(noise_path)} holds a noise factor below 1")
        nf_db = 10 * np.log10(factor)
        nf_printed = printed_figure(noise_path.parent / "run.log", "nf_db")
        if abs(np.max(nf_db) - nf_printed) > PRINTED_DB:
            raise PlotError(f"{shown(noise_path)} peaks at {np.max(nf_db):.4f} dB, "
                            f"but the run printed nf_db = {nf_printed:.4f}")
        say(f"{corner}: S21 {s21_centre:.2f} dB at 2.44 GHz, S11 at most {np.max(s11_band):.2f} dB, "
            f"NF at most {np.max(nf_db):.2f} dB in the band")
        data[corner] = (wide, band, frequency, nf_db)

    # Draw the wide sweep, then the band
    figure, axes = new_figure(2, 2)
    wide_axis, s21_axis, s11_axis, nf_axis = axes.flat
    for index, (corner, (wide, band, frequency, nf_db)) in enumerate(data.items()):
        line = color(corner, index)
        wide_axis.semilogx(wide.f / 1e9, decibels(wide.s[:, 1, 0]), color=line)
        wide_axis.semilogx(wide.f / 1e9, decibels(wide.s[:, 0, 0]), color=line, linestyle="--")
        s21_axis.plot(band.f / 1e9, decibels(band.s[:, 1, 0]), color=line)
        s11_axis.plot(band.f / 1e9, decibels(band.s[:, 0, 0]), color=line)
        nf_axis.plot(frequency / 1e9, nf_db, color=line, marker=".", markersize=3)
    wide_axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", zorder=0)
    wide_axis.set_title("S21 (solid) and S11 (dashed), band shaded")
    wide_axis.set_xlabel("Frequency (GHz)")
    wide_axis.set_ylabel("dB")
    corner_legend(wide_axis, list(data), loc="lower center", ncol=2)
    for axis, title in ((s21_axis, "S21 in the band"), (s11_axis, "S11 in the band"),
                        (nf_axis, "NF in the band")):
        axis.set_title(title)
        axis.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel("NF (dB)" if axis is nf_axis else "dB")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
    finish(figure, [options.spec_source.footnote("s_params and noise")], options.out / "datasheet_sparams.png")


def unity_axes(axes, titles, style):
    # Mark the limit of 1 and the band on each stability axis
    for axis, title in zip(axes, titles):
        axis.axhline(1, color="0.3", linewidth=0.8, linestyle=style)
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", zorder=0)
        axis.set_title(title)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(True, which="both", alpha=0.3)


def read_wide(options, corner):
    # Read the s_params bench's wide sweep of one corner, 0.1 to 10 GHz
    path = options.spec / "s_params" / corner / "lna.s2p"
    network = read_network(path)
    check_span(path, network.f, *WIDE_HZ)
    return path, network


def draw_stability(options):
    data = {}
    for corner in options.corners:
        path, network = read_wide(options, corner)
        inside = (network.f >= WIDE_HZ[0] * (1 - 1e-6)) & (network.f <= WIDE_HZ[1] * (1 + 1e-6))
        s = network.s[inside]
        k = network.stability[inside]
        delta = stability.delta_magnitude(s)
        mu = edwards_mu(s)
        if not (np.all(np.isfinite(k)) and np.all(np.isfinite(mu))):
            raise PlotError(f"{shown(path)} gives a K or mu that is not finite")

        # Hold the curves to the figures of the post script
        worst = stability.evaluate(path)
        post = path.parent / "post.log"
        for name, value in (("k_min", worst.k_min), ("delta_max", worst.delta_max)):
            printed = printed_figure(post, name)
            if abs(value - printed) > PRINTED_RELATIVE * abs(printed):
                raise PlotError(f"{shown(path)} gives {name} {value:.6g}, but {shown(post)} printed {printed:.6g}")
        say(f"{corner}: K at least {np.min(k):.3g}, |delta| at most {np.max(delta):.4f}, "
            f"mu at least {np.min(mu):.4f}")
        data[corner] = (network.f[inside], k, delta, mu)

    # Draw K, |delta| and mu side by side
    figure, axes = new_figure(1, 3)
    for index, (corner, (frequency, k, delta, mu)) in enumerate(data.items()):
        line = color(corner, index)
        axes[0].loglog(frequency / 1e9, k, color=line)
        axes[1].semilogx(frequency / 1e9, delta, color=line)
        axes[2].semilogx(frequency / 1e9, mu, color=line)
    unity_axes(axes, [f"{title}, 0.1 to 10 GHz" for title in ("Rollett K", "|delta|", "Edwards mu")], "--")
    corner_legend(axes[0], list(data), loc="upper right")
    finish(figure, [options.spec_source.footnote("s_params")], options.out / "datasheet_stability.png")


def draw_package(options):
    data = {}
    for corner in options.corners:
        network = read_wide(options, corner)[1]
        ideal = (network.f, network.stability, edwards_mu(network.s))

        # Take the package case and load code with the least K, held to the figure of the post script
        folder = options.spec / "package" / corner
        worst = None
        try:
            for load in package.LOAD_CODES:
                for index, case in enumerate(package.CASES):
                    frequency, s = package.read_sweep(folder, load, index)
                    k, delta, mu = package.stability_figures(frequency, s)
                    if worst is None or k.min() < worst[2].min():
                        worst = (case, frequency, k, mu, load)
        except package.PackageError as error:
            raise PlotError(f"{shown(folder)}: {error}") from None
        printed = printed_figure(folder / "post.log", "k_min")
        if abs(worst[2].min() - printed) > PRINTED_RELATIVE * abs(printed):
            raise PlotError(f"{shown(folder)} gives K {worst[2].min():.6g}, but its post printed {printed:.6g}")
        say(f"{corner}: ideal K at least {np.min(ideal[1]):.3g}, package K at least {worst[2].min():.3g} "
            f"({package.case_name(worst[0])}, load code {worst[4]}), package mu at least {worst[3].min():.4f}")
        data[corner] = (ideal, worst)

    # Draw K and mu, ideal supplies solid and the package's worst case dashed
    figure, axes = new_figure(1, 2)
    for index, (corner, (ideal, worst)) in enumerate(data.items()):
        line = color(corner, index)
        axes[0].loglog(ideal[0] / 1e9, ideal[1], color=line)
        axes[0].loglog(worst[1] / 1e9, worst[2], color=line, linestyle="--")
        axes[1].semilogx(ideal[0] / 1e9, ideal[2], color=line)
        axes[1].semilogx(worst[1] / 1e9, worst[3], color=line, linestyle="--")
    unity_axes(axes, [f"{title}, ideal (solid) and package (dashed)" for title in ("Rollett K", "Edwards mu")], ":")
    corner_legend(axes[0], list(data), loc="upper right")
    finish(figure, [options.spec_source.footnote("s_params and package")], options.out / "datasheet_package.png")


def read_load_runs(folder, corners):
    """S21 against load code of every load_trim run at the given corners, by corner and iref_scale."""
    if not folder.is_dir():
        raise PlotError(f"{shown(folder)} is missing")
    sweeps = {}
    for corner in corners:
        for run in sorted(path for path in folder.iterdir() if path.is_dir() and path.name.startswith(corner + "_")):
            match = re.fullmatch(rf"{re.escape(corner)}_iref_scale_([0-9.]+)_temp_27(\.0)?_vdd_1\.8", run.name)
            if not match:
                continue
            try:
                s21 = load_trim.read_sweep(need_file(run / "run.log").read_text(errors="replace"))
            except load_trim.LoadTrimError as error:
                raise PlotError(f"{shown(run / 'run.log')}: {error}") from None
            printed = printed_figure(run / "post.log", "s21_code0_db")
            if abs(s21[0] - printed) > PRINTED_DB:
                raise PlotError(f"{shown(run / 'run.log')} reads {s21[0]:.4f} dB at code 0, but its post printed "
                                f"{printed:.4f} dB")
            sweeps[(corner, float(match.group(1)))] = np.array(s21)
        if not any(key[0] == corner for key in sweeps):
            raise PlotError(f"{shown(folder)} holds no load_trim run at corner {corner}")
    return sweeps


def draw_load_trim(options):
    corners = [corner for corner in TRIM_CORNERS if corner in options.corners] or options.corners
    sweeps = read_load_runs(options.spec / "load_trim", corners)
    codes = np.arange(len(load_trim.CODES))
    figure, axis = new_figure(1, 1)
    for index, corner in enumerate(corners):
        for (name, scale), s21 in sorted(sweeps.items()):
            if name != corner:
                continue
            axis.plot(codes, s21, color=color(corner, index), linestyle=SCALE_STYLES.get(round(scale, 3), "-."),
                      marker=".", markersize=3)
            say(f"{corner}, iref x{scale:g}: S21 {s21[0]:.2f} dB at code 0, {s21[load_trim.DEFAULT_CODE]:.2f} dB at "
                f"code {load_trim.DEFAULT_CODE}, {s21[-1]:.2f} dB at code 31")
    target = load_trim.TARGET_S21_DB
    axis.axhline(target, color="0.3", linewidth=0.8)
    axis.axhspan(target - 0.3, target + 0.3, color="0.85", zorder=0)
    axis.axvline(load_trim.DEFAULT_CODE, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Load code (ltrim4 to ltrim0)")
    axis.set_ylabel("S21 at 2.44 GHz (dB)")
    axis.set_title(f"S21 against load code after the current trim, 27 C and 1.8 V, target {target:g} dB "
                   f"with 0.3 dB bands, default code {load_trim.DEFAULT_CODE} dotted")
    axis.set_xlim(0, codes[-1])
    axis.grid(True, alpha=0.3)
    handles = [plt.Line2D([], [], color=color(corner, index)) for index, corner in enumerate(corners)]
    scales = sorted({round(key[1], 3) for key in sweeps})
    handles += [plt.Line2D([], [], color="0.3", linestyle=SCALE_STYLES.get(scale, "-.")) for scale in scales]
    axis.legend(handles, corners + [f"iref x{scale:g}" for scale in scales], loc="upper right")
    finish(figure, [options.spec_source.footnote("load_trim")], options.out / "datasheet_load_trim.png")


def draw_linearity(options):
    data = {}
    for corner in options.corners:
        folder = options.linearity / corner
        points = read_sweep(folder / "sweep.csv")
        fit = read_fit(folder / "fit.json", corner)

        # Hold the fit to its own staircase points
        staircase = points["staircase"]
        if abs(staircase[-1, 0] - fit["top_level_dbm"]) > LEVEL_DB:
            raise PlotError(f"{shown(folder / 'fit.json')} gives a top level of {fit['top_level_dbm']:g} dBm, but the "
                            f"staircase of sweep.csv ends at {staircase[-1, 0]:g} dBm")
        error = np.max(np.abs(decibels(model_fundamental(fit, staircase[:, 1]) / staircase[:, 2])))
        if error > FIT_DB:
            raise PlotError(f"{shown(folder / 'fit.json')} misses its staircase points by up to {error:.2f} dB")
        iip3_dbm, oip3_dbm = intercept(fit)
        say(f"{corner}: IIP3 {iip3_dbm:.2f} dBm where the lines cross (fit.json {fit['iip3_dbm']:.2f} dBm), "
            f"P1dB {fit['p1db_dbm']:.2f} dBm, fit within {error:.3f} dB of the staircase")
        if abs(iip3_dbm - fit["iip3_dbm"]) > 0.1:
            say(f"note: {corner}: the crossing and iip3_dbm of fit.json differ by {iip3_dbm - fit['iip3_dbm']:.2f} dB")
        data[corner] = (points, fit, iip3_dbm, oip3_dbm)

    # Draw one panel for every corner
    count = len(data)
    rows, columns = (1, count) if count < 3 else (2, 2)
    figure, axes = new_figure(rows, columns, squeeze=False)
    for axis in axes.flat[count:]:
        axis.set_visible(False)
    for axis, (corner, (points, fit, iip3_dbm, oip3_dbm)) in zip(axes.flat, data.items()):
        swept = np.vstack([points[kind] for kind in SWEEP_KINDS if len(points[kind])])
        low = float(np.min(swept[:, 0]))
        levels = np.linspace(low, iip3_dbm + 5, 200)
        linear, third = construction_lines(fit, levels)
        # Draw the fit over the staircase alone, because a5 takes it far off above the fitted levels
        inside = np.linspace(float(points["staircase"][0, 0]), fit["top_level_dbm"], 100)
        fitted = output_dbm(model_fundamental(fit, source_amplitude(inside)))

        axis.plot(levels, linear, color="0.5", linestyle="--", linewidth=0.9, label="a1 term, extended")
        axis.plot(levels, third, color="tab:orange", linestyle="--", linewidth=0.9,
                  label="third-order product, extended")
        axis.plot(inside, fitted, color=color(corner, 0), linewidth=1.2, label="fitted fundamental")
        for kind, marker in zip(SWEEP_KINDS, ("o", "s")):
            table = points[kind]
            if len(table):
                axis.plot(table[:, 0], output_dbm(table[:, 2]), linestyle="none", marker=marker, markersize=3,
                          markerfacecolor="none" if kind == "compression" else color(corner, 0),
                          color=color(corner, 0), label=f"{kind} points")

        # Mark IIP3 and the 1 dB compression point
        axis.plot([iip3_dbm], [oip3_dbm], marker="x", color="black", markersize=6)
        axis.annotate(f"IIP3 {iip3_dbm:.1f} dBm", (iip3_dbm, oip3_dbm), xytext=(-4, 6),
                      textcoords="offset points", ha="right", fontsize=6)
        compressed = float(output_dbm(fit["a1"] * source_amplitude(fit["p1db_dbm"]))) - 1
        axis.plot([fit["p1db_dbm"]], [compressed], marker="v", color="black", markersize=5)
        axis.annotate(f"P1dB {fit['p1db_dbm']:.1f} dBm", (fit["p1db_dbm"], compressed), xytext=(4, -10),
                      textcoords="offset points", fontsize=6)

        floor = float(output_dbm(np.min(swept[:, 2]))) - 30
        axis.set_ylim(floor, oip3_dbm + 10)
        axis.set_xlim(low - 2, iip3_dbm + 5)
        axis.set_title(f"{corner}, one tone at 2.44 GHz")
        axis.set_xlabel("Available input power (dBm)")
        axis.set_ylabel("Output power into 50 ohm (dBm)")
        axis.grid(True, alpha=0.3)
    axes.flat[0].legend(loc="upper left", fontsize=5)
    finish(figure, [options.linearity_source.footnote("linearity")], options.out / "datasheet_linearity.png")


def draw_bias(options):
    trim_corners = [corner for corner in options.corners if corner in TRIM_CORNERS]
    if not trim_corners:
        raise PlotError(f"none of the corners {', '.join(options.corners)} is a trim corner "
                        f"({', '.join(TRIM_CORNERS)})")
    curves = read_trim_runs(options.spec / "trim", trim_corners)
    for curve in curves:
        say(f"{curve.corner} at iref_scale {curve.iref_scale:g}: {curve.currents_ma[0]:.3f} to "
            f"{curve.currents_ma[-1]:.3f} mA, code {curve.code}")

    # Read the sweeps with the code held
    sweeps = {}
    for corner in options.corners:
        folder = options.design / f"bias_sweep_{corner}" / "spec" / "bias_sweep" / corner
        temperature, (temperature_current,) = read_table(
            folder / "bias_temperature.txt", 1, ["bias_temperatures", "bias_temperature_current"])
        supply, (supply_current,) = read_table(folder / "bias_supply.txt", 1, ["bias_supplies", "bias_supply_current"])

        # Hold the 1.8 V point to the current that the trim search read at 27 C
        held = float(np.interp(1.8, supply, supply_current)) * 1e3
        printed = printed_figure(folder / "run.log", "trim_current_ma")
        if abs(held - printed) > PRINTED_MA:
            raise PlotError(f"{shown(folder)} reads {held:.4f} mA at 27 C and 1.8 V, but its trim search "
                            f"printed {printed:.4f} mA")
        say(f"{corner}: {np.min(temperature_current) * 1e3:.3f} to {np.max(temperature_current) * 1e3:.3f} mA "
            f"over temperature, {np.min(supply_current) * 1e3:.3f} to {np.max(supply_current) * 1e3:.3f} mA "
            f"over supply")
        sweeps[corner] = (temperature, temperature_current * 1e3, supply, supply_current * 1e3)

    # Name corners whose sweeps coincide together, as ss_hot and ss_cold do
    labels = {}
    for corner, sweep in sweeps.items():
        twin = next((other for other in labels if all(np.allclose(first, second, rtol=0, atol=1e-6)
                                                      for first, second in zip(sweeps[other], sweep))), None)
        if twin:
            say(f"{corner}: the sweeps are the same as at {twin}")
            labels[twin] += f" = {corner}"
        else:
            labels[corner] = corner

    # Draw the code panel, then the temperature and supply panels on their own scale
    figure, axes = new_figure(1, 3)
    axes[2].sharey(axes[1])
    codes = np.arange(CODES)
    for curve in curves:
        index = options.corners.index(curve.corner)
        axes[0].plot(codes, curve.currents_ma, color=color(curve.corner, index),
                     linestyle=SCALE_STYLES.get(round(curve.iref_scale, 3), "-."), marker=".", markersize=2.5)
        axes[0].plot([curve.code], [curve.currents_ma[curve.code]], marker="o", markersize=4,
                     markerfacecolor="none", color=color(curve.corner, index))
    for corner in labels:
        index = options.corners.index(corner)
        temperature, temperature_ma, supply, supply_ma = sweeps[corner]
        axes[1].plot(temperature, temperature_ma, color=color(corner, index), label=labels[corner])
        axes[2].plot(supply, supply_ma, color=color(corner, index), label=labels[corner])
    for axis in axes:
        axis.axhspan(WINDOW[0] * 1e3, WINDOW[1] * 1e3, color="0.9", zorder=0)
        axis.axhline(TARGET * 1e3, color="0.4", linewidth=0.8, linestyle="--")
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Trim readings, 27 C, 1.8 V")
    axes[0].set_xlabel("Trim code")
    axes[0].set_ylabel("Core current (mA)")
    axes[1].set_title("Code held, 1.8 V")
    axes[1].set_xlabel("Temperature (C)")
    axes[1].set_ylabel("Core current (mA)")
    axes[2].set_title("Code held, 27 C")
    axes[2].set_xlabel("Supply (V)")
    scales = sorted({round(curve.iref_scale, 3) for curve in curves})
    handles = [plt.Line2D([], [], color="0.3", linestyle=SCALE_STYLES.get(scale, "-.")) for scale in scales]
    axes[0].legend(handles, [f"iref x{scale:g}" for scale in scales], loc="upper left")
    axes[2].legend(loc="lower right")
    finish(figure, [options.spec_source.footnote("trim"), options.design_source.footnote("bias_sweep")],
           options.out / "datasheet_bias.png")


def draw_power_up(options):
    data = {}
    for corner in options.corners:
        folder = options.spec / "power_up" / corner
        time, (core, pd) = read_table(folder / "power_up.txt", 2)

        # Find where pd falls through half its starting level
        half = pd[0] / 2
        crossings = np.nonzero((pd[:-1] >= half) & (pd[1:] < half))[0]
        if pd[0] <= 0 or not len(crossings):
            raise PlotError(f"{shown(folder / 'power_up.txt')} holds no falling edge of pd")
        step = crossings[0]
        edge = time[step] + (half - pd[step]) * (time[step + 1] - time[step]) / (pd[step + 1] - pd[step])
        printed_edge = printed_figure(folder / "run.log", "pd_edge")
        settle_ns = printed_figure(folder / "run.log", "settle_ns")
        if abs(edge - printed_edge) * 1e9 > EDGE_NS:
            raise PlotError(f"{shown(folder / 'power_up.txt')} has pd falling at {edge * 1e9:.1f} ns, "
                            f"but the run printed pd_edge = {printed_edge * 1e9:.1f} ns")
        say(f"{corner}: pd falls at {edge * 1e9:.1f} ns, core current {core[-1] * 1e3:.3f} mA at "
            f"{time[-1] * 1e9:.0f} ns, settled after {settle_ns:.0f} ns")
        data[corner] = ((time - edge) * 1e9, core * 1e3, pd, settle_ns)

    # Draw pd above the core current
    figure, (pd_axis, core_axis) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 3]})
    for index, (corner, (time_ns, core_ma, pd, settle_ns)) in enumerate(data.items()):
        line = color(corner, index)
        pd_axis.plot(time_ns, pd, color=line)
        core_axis.plot(time_ns, core_ma, color=line)
        core_axis.plot([settle_ns], [np.interp(settle_ns, time_ns, core_ma)], marker="o", markersize=4,
                       markerfacecolor="none", color=line)
    pd_axis.set_ylabel("pd (V)")
    pd_axis.set_title("Power-up after pd falls, circles at 2% settling")
    core_axis.set_xlabel("Time after pd falls (ns)")
    core_axis.set_ylabel("Core current (mA)")
    for axis in (pd_axis, core_axis):
        axis.grid(True, alpha=0.3)
    corner_legend(core_axis, list(data), loc="lower right")
    finish(figure, [options.spec_source.footnote("power_up")], options.out / "datasheet_power_up.png")


DRAWERS = {"sparams": draw_sparams, "stability": draw_stability, "package": draw_package,
           "load_trim": draw_load_trim, "linearity": draw_linearity, "bias": draw_bias, "power_up": draw_power_up}


def names(text, known, what):
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in chosen if known is not None and name not in known]
    if not chosen or unknown:
        raise argparse.ArgumentTypeError(f"unknown {what} {', '.join(unknown)}" if unknown else f"no {what} given")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots of the LNA from the runs' values.")
    parser.add_argument("--spec", type=Path, default=SPEC_FOLDER,
                        help="spec folder of the sign-off run (default build/signoff/lna/spec)")
    parser.add_argument("--spec-command", help="command that made the spec folder, when it holds no report.json")
    parser.add_argument("--design", type=Path, default=DESIGN_FOLDER,
                        help="folder of the bias_sweep runs (default build/datasheet)")
    parser.add_argument("--linearity", type=Path, help="run folder of the linearity bench (default SPEC/linearity)")
    parser.add_argument("--linearity-command", help="command that made the linearity folder")
    parser.add_argument("--out", type=Path, default=DOC_FOLDER, help="folder of the PNGs (default doc)")
    parser.add_argument("--corners", type=lambda text: names(text, None, "corner"), default=CORNERS,
                        help="corners, with commas between them (default tt,ss_hot,ss_cold,ff_cold)")
    parser.add_argument("--only", type=lambda text: names(text, PLOTS, "plot"), default=PLOTS,
                        help=f"plots, with commas between them ({','.join(PLOTS)})")
    options = parser.parse_args(argv)

    options.spec = options.spec.resolve()
    options.design = options.design.resolve()
    options.linearity = (options.linearity or options.spec / "linearity").resolve()
    options.out = options.out.resolve()
    failed = []
    try:
        options.spec_source = run_source(options.spec, options.spec_command)

        # Give a linearity folder inside the spec folder the command of the spec folder
        command = options.linearity_command
        if command is None and options.linearity.is_relative_to(options.spec):
            command = options.spec_source.command
        options.linearity_source = run_source(options.linearity, command)
        command = DESIGN_COMMAND.format(folder=shown(options.design))
        options.design_source = Source(options.design, command)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr, flush=True)
        return 1

    # Draw every plot from complete data, or fail it
    say(f"corners {', '.join(options.corners)}")
    for what, source in (("spec", options.spec_source), ("linearity", options.linearity_source),
                         ("design", options.design_source)):
        say(f"{what} folder {shown(source.folder)} from {source.command}")
    for name in options.only:
        say(f"drawing {name}")
        try:
            DRAWERS[name](options)
        except PlotError as error:
            print(f"plot_datasheet: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"plot_datasheet: {len(failed)} of {len(options.only)} plots failed ({', '.join(failed)}), "
              "and none of them was drawn", file=sys.stderr, flush=True)
        return 1
    say(f"drew {len(options.only)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())

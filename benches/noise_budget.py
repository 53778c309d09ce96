#!/usr/bin/env python3
# Noise budget of the LNA

import argparse
import hashlib
import math
import re
import subprocess
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0

# Tolerances
SUM_TOLERANCE = 1e-3
NF_TOLERANCE_DB = 0.005
DENSITY_TOLERANCE = 1e-3
FREQUENCY_TOLERANCE_HZ = 1e3

# A device's own sources add up to its total to about the 10 digits printed
SOURCE_TOLERANCE = 1e-5

# Runs and page
BUDGET_BENCH = "noise_budget"
NOISE_BENCH = "noise"
BUDGET_CONFIG = "benches/design/noise_budget.toml"
NOISE_CONFIG = "signoff/lna.toml"
PAGE = "doc/noise_budget.rst"

# Instances of the bench and of the cell lna
LNA_INSTANCE = "xlna"
MACRO_INSTANCE = "xmacro"
LNA_ELEMENTS = {"xlg": "Lg", "xls": "Ls", "xlx": "Lx", "xld": "Ld", "rg_m1": "M1 gate"}

# Parts in the order of the design, the page ranks them
PARTS = ["M1", "M2", "bias", "follower", "Rd", "Rg", "Lg", "Ls", "Lx", "Ld", "M1 gate", "dummies"]
PART_NAMES = {
    "M1": "M1",
    "M2": "M2",
    "bias": "Bias (lna_bias, M1B, M2B and its source bank)",
    "follower": "Follower (M3 and its sink M4)",
    "Rd": "Rd",
    "Rg": "Rg",
    "Lg": "Lg",
    "Ls": "Ls",
    "Lx": "Lx",
    "Ld": "Ld",
    "M1 gate": "M1 gate resistance (rg_m1)",
    "dummies": "Dummy devices (every terminal on vss)",
}

# Signal nets, which no bias device touches
RF_NETS = {"rfin", "rfout", "gate_in", "g1", "s1", "d1", "s2", "d2", "sf_out", "vdd_core"}

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+")
FIGURE = re.compile(r"(\w+)\s+=\s+(\S+)(?:\s+at=\s*\S+)?")


class BudgetError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: tuple


@dataclass
class Window:
    low_hz: float
    high_hz: float
    density: float

    @property
    def centre_hz(self):
        return (self.low_hz + self.high_hz) / 2

    @property
    def width_hz(self):
        return self.high_hz - self.low_hz


@dataclass
class Budget:
    window: Window
    output_total: float
    input_total: float
    output_parts: dict = field(default_factory=dict)
    input_parts: dict = field(default_factory=dict)
    elements: int = 0

    def excess_of(self, input_power):
        return input_power / (self.window.width_hz * 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS)

    @property
    def excess(self):
        return self.excess_of(self.input_total**2)

    @property
    def nf_db(self):
        return 10 * math.log10(1 + self.excess)

    def share(self, part):
        return self.output_parts.get(part, 0.0) / self.output_total**2

    def part_excess(self, part):
        return self.excess_of(self.input_parts.get(part, 0.0))


@dataclass
class CornerBudget:
    corner: str
    trim_code: int
    centre: Budget
    worst: Budget
    spectrum_centre_nf_db: float
    deck_nf_db: float
    bench_nf_db: float


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: garbled number {text!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    try:
        return Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise BudgetError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: cannot read the file ({error})") from None


# Extracted macro

def read_macro(path, cell="lna_macro"):
    # Join continuation lines
    lines = []
    for line in read_text(path).splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Collect the cell's instances
    devices = {}
    inside = False
    for line in lines:
        tokens = line.lower().split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            continue
        if tokens[0] == ".ends":
            if inside:
                break
            continue
        if not inside or not tokens[0].startswith("x"):
            continue

        # Take the model as the last token before the parameters
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise BudgetError(f"{path}: instance {tokens[0]} has no nets")
        devices[tokens[0]] = Device(tokens[0], plain[-1], tuple(plain[:-1]))

    if not devices:
        raise BudgetError(f"{path}: no instances of {cell}")
    return devices


def transistor_parts(drain, gate, source):
    channel = {drain, source}
    parts = []
    if {drain, gate, source} == {"vss"}:
        parts.append("dummies")
    if gate == "g1" and channel == {"d1", "s1"}:
        parts.append("M1")
    if gate == "vg2" and channel == {"s2", "d2"}:
        parts.append("M2")
    if gate == "d2" and channel == {"vdd", "sf_out"}:
        parts.append("follower")
    if gate == "vsf" and channel == {"sf_out", "vss"}:
        parts.append("follower")

    # Load-trim switches and their inverters' pfets, counted with the load
    if "vdd_core" in channel and not (channel - {"vdd_core"}) & RF_NETS and gate not in RF_NETS:
        parts.append("Rd")
    if not ({gate} | channel) & RF_NETS and {drain, gate, source} != {"vss"}:
        parts.append("bias")
    return parts


def resistor_parts(first, second):
    ends = {first, second}
    parts = []
    if ends == {"vss"}:
        parts.append("dummies")
    if ends == {"vdd_core", "d2"}:
        parts.append("Rd")

    # Load-trim units, from d2 to their switches
    if "d2" in ends and not (ends - {"d2"}) & RF_NETS:
        parts.append("Rd")
    if ends == {"vg1", "gate_in"}:
        parts.append("Rg")
    if not ends & RF_NETS and ends != {"vss"}:
        parts.append("bias")
    return parts


def part_of_device(device):
    if TRANSISTOR.fullmatch(device.model) and len(device.nets) == 4:
        parts = transistor_parts(*device.nets[:3])
    elif RESISTOR.fullmatch(device.model) and len(device.nets) in (2, 3):
        parts = resistor_parts(*device.nets[:2])
    else:
        raise BudgetError(f"{device.name} is a {device.model} on {len(device.nets)} nets, which no part takes")
    if len(parts) != 1:
        nets = " ".join(device.nets)
        found = "no part" if not parts else f"{len(parts)} parts ({', '.join(parts)})"
        raise BudgetError(f"{device.name} ({device.model} on {nets}) falls in {found}")
    return parts[0]


def part_of_element(element, macro):
    path = element.split(".")
    if len(path) < 3 or path[1] != LNA_INSTANCE:
        raise BudgetError(f"noise element {element} is outside the LNA")
    if path[2] == MACRO_INSTANCE:
        if len(path) < 4 or path[3] not in macro:
            raise BudgetError(f"noise element {element} is no instance of the extracted macro")
        return part_of_device(macro[path[3]]), path[3]
    if path[2] in LNA_ELEMENTS:
        return LNA_ELEMENTS[path[2]], path[2]
    raise BudgetError(f"noise element {element} belongs to no part of the cell lna")


# Noise totals

def read_totals(path):
    # Read one total a line, as print all writes them
    values = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"([io]noise_total\S*) = (\S+)", line.strip())
        if not match:
            raise BudgetError(f"{path}: line {line_number} is not a noise total: {line.strip()!r}")
        name = match[1]
        if name in values:
            raise BudgetError(f"{path}: {name} is printed twice")
        value = number(match[2], f"{path}: line {line_number}")
        if value < 0:
            raise BudgetError(f"{path}: line {line_number} holds a negative total")
        values[name] = value
    for total in ("onoise_total", "inoise_total"):
        if total not in values:
            raise BudgetError(f"{path}: {total} is missing")
    return values


def parent_of(name, names):
    for separator in (".", "_"):
        cut = name.rfind(separator)
        if cut > 0 and name[:cut] in names:
            return name[:cut]
    return None


def element_totals(values, total, path):
    # Strip the total's name and the separator after it
    # ngspice writes a dot after the total for the kit's transistors and an underscore for resistors.
    elements = {}
    for name, value in values.items():
        if name == total or not name.startswith(total):
            continue
        if name[len(total)] not in "._":
            continue
        elements[name[len(total) + 1:]] = value

    # Split devices from their own sources (id, rd, 1overf, thermal and so on)
    sources = {}
    for name in elements:
        parent = parent_of(name, elements)
        if parent is not None:
            sources.setdefault(parent, []).append(elements[name])
    devices = {name: value for name, value in elements.items() if parent_of(name, elements) is None}
    if not devices:
        raise BudgetError(f"{path}: {total} has no elements")

    # Check every device against its own sources
    for name, value in devices.items():
        if name not in sources:
            raise BudgetError(f"{path}: {total} of {name} has no sources")
        summed = sum(source**2 for source in sources[name])
        if abs(summed - value**2) > SOURCE_TOLERANCE * max(value**2, 1e-300):
            raise BudgetError(f"{path}: the sources of {name} do not add up to its {total}")
    return devices


def read_pairs(path):
    """Rows of two numbers from a wrdata file, blank lines skipped."""
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BudgetError(f"{path}: line {line_number} holds {len(fields)} numbers, expected 2")
        rows.append(tuple(number(field, f"{path}: line {line_number}") for field in fields))
    return rows


def read_window(path):
    rows = read_pairs(path)
    if len(rows) != 2:
        raise BudgetError(f"{path}: holds {len(rows)} rows, a window holds 2")
    (low, low_density), (high, high_density) = rows
    if not high > low:
        raise BudgetError(f"{path}: the window does not rise in frequency")
    if min(low_density, high_density) <= 0:
        raise BudgetError(f"{path}: the window has no input noise")
    return Window(low, high, math.sqrt((low_density**2 + high_density**2) / 2))


def read_budget(totals_path, window_path, macro):
    window = read_window(window_path)
    values = read_totals(totals_path)
    output = element_totals(values, "onoise_total", totals_path)
    inputs = element_totals(values, "inoise_total", totals_path)
    if set(output) != set(inputs):
        raise BudgetError(f"{totals_path}: the input and output totals name other elements")

    # Group every element by its part
    budget = Budget(window, values["onoise_total"], values["inoise_total"], elements=len(output))
    seen = set()
    for element in output:
        part, instance = part_of_element(element, macro)
        seen.add(instance)
        if output[element] == 0 and part != "dummies":
            raise BudgetError(f"{totals_path}: {element} makes no noise")
        budget.output_parts[part] = budget.output_parts.get(part, 0.0) + output[element]**2
        budget.input_parts[part] = budget.input_parts.get(part, 0.0) + inputs[element]**2

    # Require every transistor and resistor of the macro, and every element of the cell lna
    noisy = {name for name, device in macro.items()
             if TRANSISTOR.fullmatch(device.model) or RESISTOR.fullmatch(device.model)}
    missing = sorted((noisy | set(LNA_ELEMENTS)) - seen)
    if missing:
        raise BudgetError(f"{totals_path}: no noise from {', '.join(missing[:5])}"
                          f"{' and others' if len(missing) > 5 else ''}")

    # Check that the groups add up to the totals
    for name, parts, total in (("output", budget.output_parts, budget.output_total),
                               ("input", budget.input_parts, budget.input_total)):
        summed = sum(parts.values())
        if abs(summed - total**2) > SUM_TOLERANCE * total**2:
            raise BudgetError(f"{totals_path}: the groups give {100 * summed / total**2:.3f}% of the {name} noise power")

    # Check the width against the window's own spectrum
    density = budget.input_total / math.sqrt(window.width_hz)
    if abs(density**2 / window.density**2 - 1) > DENSITY_TOLERANCE:
        raise BudgetError(f"{totals_path}: the total over {window.width_hz:g} Hz gives {density:.4g} V/sqrt(Hz), "
                          f"the window's spectrum {window.density:.4g} V/sqrt(Hz)")
    return budget


# Run folders

def read_figures(path):
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def figure(found, name, path):
    values = found.get(name, [])
    if len(values) != 1:
        raise BudgetError(f"{path}: {name} is printed {len(values)} times, expected once")
    return number(values[0], f"{path}: {name}")


def read_factor(path):
    rows = read_pairs(path)
    if len(rows) < 2:
        raise BudgetError(f"{path}: holds {len(rows)} rows, the band needs at least 2")
    if any(factor < 1 for _, factor in rows):
        raise BudgetError(f"{path}: holds a noise factor below 1")
    return rows


def nf_at(rows, frequency, path):
    for row_frequency, factor in rows:
        if abs(row_frequency - frequency) <= FREQUENCY_TOLERANCE_HZ:
            return 10 * math.log10(factor)
    raise BudgetError(f"{path}: the band holds no point at {frequency / 1e9:.4f} GHz")


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise BudgetError(f"{folder}: no run of {bench} at {corner}")
    return folder


def digest(path):
    # Skip the comments, because the first line names the bench
    lines = [line for line in read_text(path).splitlines() if not line.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def read_corner(corner, budget_out, bench_out):
    budget_folder = run_folder(budget_out, BUDGET_BENCH, corner)
    bench_folder = run_folder(bench_out, NOISE_BENCH, corner)
    print(f"noise budget: reading {corner} from {budget_folder} and {bench_folder}", flush=True)

    macro = read_macro(budget_folder / "cells.spice")
    if digest(budget_folder / "cells.spice") != digest(bench_folder / "cells.spice"):
        raise BudgetError(f"{corner}: the budget and the noise bench simulated other cells")

    log = budget_folder / "run.log"
    found = read_figures(log)
    bench_log = bench_folder / "run.log"
    bench_found = read_figures(bench_log)
    trim_code = int(figure(found, "trim_code", log))
    if figure(bench_found, "trim_code", bench_log) != trim_code:
        raise BudgetError(f"{corner}: the budget and the noise bench trimmed to other codes")

    centre = read_budget(budget_folder / "budget_centre.txt", budget_folder / "budget_centre_window.txt", macro)
    worst = read_budget(budget_folder / "budget_worst.txt", budget_folder / "budget_worst_window.txt", macro)

    # Check that each window sits where the deck meant it to
    rows = read_factor(budget_folder / "noise_figure.txt")
    worst_frequency = max(rows, key=lambda row: row[1])[0]
    for budget, name, expected in ((centre, "budget_centre_hz", figure(found, "budget_centre_hz", log)),
                                   (worst, "budget_worst_hz", figure(found, "budget_worst_hz", log))):
        if abs(budget.window.centre_hz - expected) > FREQUENCY_TOLERANCE_HZ:
            raise BudgetError(f"{corner}: the window of {name} is centred at {budget.window.centre_hz:g} Hz")
    if abs(worst.window.centre_hz - worst_frequency) > FREQUENCY_TOLERANCE_HZ:
        raise BudgetError(f"{corner}: the worst window sits at {worst.window.centre_hz / 1e9:.4f} GHz, "
                          f"but F is worst at {worst_frequency / 1e9:.4f} GHz")

    result = CornerBudget(corner, trim_code, centre, worst,
                          spectrum_centre_nf_db=nf_at(rows, centre.window.centre_hz, budget_folder / "noise_figure.txt"),
                          deck_nf_db=figure(found, "nf_db", log), bench_nf_db=figure(bench_found, "nf_db", bench_log))

    # Compare the totals with the spectra and with the noise bench
    for name, expected, got in (("NF at the band centre", result.spectrum_centre_nf_db, centre.nf_db),
                                ("worst NF of the deck", result.deck_nf_db, worst.nf_db),
                                ("worst NF of the noise bench", result.bench_nf_db, worst.nf_db)):
        if abs(got - expected) > NF_TOLERANCE_DB:
            raise BudgetError(f"{corner}: the budget gives {got:.4f} dB against the {name}, {expected:.4f} dB")
    print(f"noise budget: {corner} code {trim_code}, {centre.elements} noisy elements, "
          f"NF {centre.nf_db:.3f} dB at {centre.window.centre_hz / 1e9:.3f} GHz, "
          f"{worst.nf_db:.3f} dB at {worst.window.centre_hz / 1e9:.3f} GHz "
          f"against the noise bench's {result.bench_nf_db:.3f} dB", flush=True)
    return result


# Page

def ranked_parts(corners):
    first = corners[0].centre
    return sorted(PARTS, key=lambda part: -first.output_parts.get(part, 0.0))


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def page(corners, commit):
    names = " and ".join(corner.corner for corner in corners)
    centre_ghz = corners[0].centre.window.centre_hz / 1e9
    lines = [
        "Noise budget",
        "============",
        "",
        "The noise figure of the LNA is the sum of what every noisy element between rfin and rfout adds to the "
        "source's own noise. This page splits it by the part of the circuit that makes it, on the whole extracted "
        "macro (capacitance only) after the trim, with the lumped coils and M1's gate-resistance estimate outside "
        "the macro as in the cell lna.",
        "",
        f"The page was generated by ``make noise-budget`` (benches/noise_budget.py) on commit {commit}, "
        f"at {names}.",
        "",
        "Budget",
        "------",
        "",
        "A part's share is its part of the noise power at rfout. Its part of F - 1 is that share times F - 1 of the "
        "LNA, with F taken against a noiseless 50 ohm source at 290 K as in the noise bench. The shares and the "
        f"first column of F - 1 are at {centre_ghz:.2f} GHz, the band centre. The noise bench reads its NF where F "
        "is worst over 2.40 to 2.48 GHz, so the last column of each corner gives the parts of F - 1 there. The parts "
        f"are ranked by their share at {corners[0].corner}.",
        "",
    ]

    # Parts, ranked by the first corner
    header = ["Part"]
    for corner in corners:
        worst_ghz = corner.worst.window.centre_hz / 1e9
        header += [f"{corner.corner} share", f"{corner.corner} F - 1", f"{corner.corner} F - 1 at {worst_ghz:.2f} GHz"]
    rows = []
    for part in ranked_parts(corners):
        row = [PART_NAMES[part]]
        for corner in corners:
            row += [f"{100 * corner.centre.share(part):.1f}%", f"{corner.centre.part_excess(part):.4f}",
                    f"{corner.worst.part_excess(part):.4f}"]
        rows.append(row)
    total = ["Total"]
    for corner in corners:
        total += ["100.0%", f"{corner.centre.excess:.4f}", f"{corner.worst.excess:.4f}"]
    rows.append(total)
    lines += table(header, rows)

    # Agreement with the noise bench
    lines += [
        "",
        "Agreement with the noise bench",
        "------------------------------",
        "",
        "The totals reproduce the noise bench at each corner. NF from the totals at the band centre equals the "
        "bench's own spectrum at that frequency, and NF from the totals where F is worst equals nf_db of a run of "
        f"the noise bench itself, each within {NF_TOLERANCE_DB} dB.",
        "",
    ]
    rows = []
    for corner in corners:
        rows.append([corner.corner, str(corner.trim_code), str(corner.centre.elements),
                     f"{corner.centre.nf_db:.3f} dB", f"{corner.spectrum_centre_nf_db:.3f} dB",
                     f"{corner.worst.window.centre_hz / 1e9:.2f} GHz", f"{corner.worst.nf_db:.3f} dB",
                     f"{corner.bench_nf_db:.3f} dB"])
    lines += table(["Corner", "Trim code", "Noisy elements", f"Totals at {centre_ghz:.2f} GHz",
                    "Spectrum there", "F worst at", "Totals there", "Noise bench nf_db"], rows)

    # How the budget is made
    lines += [
        "",
        "Running",
        "-------",
        "",
        "You run the budget with ``make noise-budget``, which is outside CI. At each corner it runs two benches side "
        "by side, for example at tt::",
        "",
        f"   signoff sim {BUDGET_CONFIG} {BUDGET_BENCH} --corner tt -j 1 --out build/noise_budget/tt/budget",
        f"   signoff sim {NOISE_CONFIG} {NOISE_BENCH} --corner tt -j 1 --out build/noise_budget/tt/bench",
        "",
        f"{BUDGET_CONFIG} includes the sign-off configuration, so the budget simulates the same extracted macro as "
        "the noise bench. Its deck runs the noise bench's analysis over the band first, then takes the noise total "
        "of every element over a 1 MHz window at the band centre and again where F is worst. A total squared over "
        "the width of its window is the density at the window's centre.",
        "",
        "The extracted devices are placed in parts by their terminal nets. M1 is a transistor with its gate on g1 "
        "between d1 and s1, and M2 one with its gate on vg2 between s2 and d2. The follower is M3 (gate d2, between "
        "vdd and sf_out) and its sink M4 (gate vsf, between sf_out and vss). Rd lies between vdd_core and d2 and Rg "
        "between vg1 and gate_in. A dummy has every terminal on vss. Every other transistor or resistor is a bias "
        "device, and it must touch none of the signal nets (rfin, rfout, gate_in, g1, s1, d1, s2, d2, sf_out and "
        "vdd_core). The coils and rg_m1 are found by their names in the cell lna.",
        "",
        "The target fails when an element falls in no part or in two, when a transistor or resistor of the macro "
        "is missing from the totals or makes no noise outside the dummies, when the parts miss the total noise "
        f"power by more than {100 * SUM_TOLERANCE:g}%, or when the totals disagree with the noise bench.",
    ]
    return "\n".join(lines) + "\n"


def source_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise BudgetError(f"git rev-parse failed: {head.stderr.strip()}")
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{PAGE}"], cwd=ROOT,
                             capture_output=True, text=True)
    if changes.returncode != 0:
        raise BudgetError(f"git status failed: {changes.stderr.strip()}")
    return head.stdout.strip() + (" with local changes" if changes.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise budget of the LNA by part")
    parser.add_argument("page", help="reStructuredText page to write")
    parser.add_argument("runs", help="folder of the runs, CORNER/budget and CORNER/bench under it")
    parser.add_argument("corners", nargs="+", help="corners, the first ranks the parts")
    parser.add_argument("--commit", help="commit to name on the page, by default git's")
    options = parser.parse_args(argv)
    try:
        corners = [read_corner(corner, Path(options.runs) / corner / "budget", Path(options.runs) / corner / "bench")
                   for corner in options.corners]
        commit = options.commit or source_commit()
        text = page(corners, commit)
        Path(options.page).write_text(text)
        print(f"noise budget: wrote {options.page}")
        print(text)
    except BudgetError as error:
        print(f"noise budget: {error}")
        print("noise budget: fail")
        return 1
    except Exception:
        # Any crash is a failure, never a pass
        traceback.print_exc(file=sys.stdout)
        print("noise budget: fail")
        return 1
    print("noise budget: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())

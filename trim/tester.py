#!/usr/bin/env python3
# LNA trim tester

import argparse
import ctypes
import math
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim.procedure import CODES, TARGET, GarbledReadings, RejectedPart, choose_code  # noqa: E402

LIBRARY = "/usr/local/lib/libngspice.so"
BENCH = ROOT / "benches" / "lna_bench.inc"
SEARCH = ROOT / "benches" / "trim_search.inc"
TOP = ROOT / "ip" / "lna.spice"

TRIM_VDD = 1.8
TRIM_TEMP = 27.0

# Untrimmed k is the code-0 current over 0.80 of the target, per unit of reference
CODE0_RATIO = 0.80
SETTINGS = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
PORTS = ["Vpd pd vss 0", "Rsource rfin rfgnd 50", "Rload rfout mixgnd 50"]

# Lines of ngspice output that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|cannot recover|no such command|unable to open", re.IGNORECASE)


class TesterError(Exception):
    pass


@dataclass
class Run:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    iref_scale: float
    corner: str
    seed: str


# Environment

def number(name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TesterError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TesterError(f"{name} is not a finite number: {text!r}")
    return value


def existing_file(name, text):
    if not text:
        raise TesterError(f"{name} is not set")
    path = Path(text).resolve()
    if not path.is_file():
        raise TesterError(f"{name} names no file: {text}")
    return path


def read_environment(environ):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not environ.get(name):
            raise TesterError(f"{name} is not set")
    folder = Path(environ["SIGNOFF_DIR"]).resolve()
    if not folder.is_dir():
        raise TesterError(f"SIGNOFF_DIR is not a folder: {environ['SIGNOFF_DIR']}")
    scale = environ.get("SIGNOFF_IREF_SCALE", "1")
    run = Run(header=existing_file("SIGNOFF_HEADER", environ["SIGNOFF_HEADER"]),
              netlist=existing_file("SIGNOFF_NETLIST", environ["SIGNOFF_NETLIST"]),
              folder=folder,
              vdd=number("SIGNOFF_VDD", environ["SIGNOFF_VDD"]),
              temp=number("SIGNOFF_TEMP", environ["SIGNOFF_TEMP"]),
              iref_scale=number("SIGNOFF_IREF_SCALE", scale),
              corner=environ.get("SIGNOFF_CORNER", "unnamed"),
              seed=environ.get("SIGNOFF_SEED", ""))
    if run.vdd <= 0 or run.iref_scale <= 0:
        raise TesterError(f"supply {run.vdd:g} V and iref_scale {run.iref_scale:g} must be positive")
    return run


# Decks

def write_deck(path, title, run, top, extra=()):
    includes = [run.header, run.netlist, top, BENCH, *extra]
    # lna_bench.inc sets vdd and iref_scale to their defaults, so set both again after it.
    lines = [title, *(f'.include "{include}"' for include in includes), *PORTS,
             f".param vdd={run.vdd!r} iref_scale={run.iref_scale!r}", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_spiceinit(folder, environ):
    # ngspice reads only one .spiceinit, the one in its working folder first, so
    # carry over the lines of the one it would otherwise have read.
    own = folder / ".spiceinit"
    given = Path(environ["SPICE_USERINIT_DIR"]) / ".spiceinit" if environ.get("SPICE_USERINIT_DIR") else None
    lines = []
    if own.is_file():
        lines = own.read_text().splitlines()
    elif given and given.is_file():
        lines = given.read_text().splitlines()
    present = {line.strip() for line in lines}
    lines += [setting for setting in SETTINGS if setting not in present]
    own.write_text("\n".join(lines) + "\n")


# Shared ngspice session

class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    def __init__(self, library, log):
        try:
            self.lib = ctypes.CDLL(str(library))
            self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p,
                                              ctypes.c_void_p, BG_RUNNING, ctypes.c_void_p]
        except (OSError, AttributeError) as error:
            raise TesterError(f"cannot load the ngspice library {library}: {error}") from None
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        self.log = log
        self.lines = []
        self.exited = None

        # Keep the callbacks referenced for as long as the library may call them
        self.callbacks = (SEND_CHAR(self.on_char), SEND_STAT(lambda *_: 0),
                          CONTROLLED_EXIT(self.on_exit), BG_RUNNING(lambda *_: 0))
        status = self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                       None, None, self.callbacks[3], None)
        if status != 0 or self.exited is not None:
            raise TesterError(f"the ngspice library {library} did not start (status {status})")

    def on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if not self.log.closed:
            self.log.write(line + "\n")
        return 0

    def on_exit(self, status, immediate, quitting, ident, user):
        self.exited = status
        if not self.log.closed:
            self.log.write(f"ngspice asked to exit with status {status}\n")
        return 0

    def command(self, text):
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        output = self.lines[start:]
        failed = [line.split(" ", 1)[-1].strip() for line in output if FAILURE.search(line.split(" ", 1)[-1])]
        if status != 0 or failed or self.exited is not None:
            cause = failed[0] if failed else f"status {status}" if status else f"exit {self.exited}"
            raise TesterError(f"ngspice failed on '{text}': {cause}")
        return output

    def plot(self):
        name = self.lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def value(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise TesterError(f"ngspice has no vector {name}")
        vector = info.contents
        if vector.v_length < 1 or not vector.v_realdata:
            raise TesterError(f"the vector {name} holds no real value")
        return vector.v_realdata[0]


def operating_point(session, where):
    before = session.plot()
    output = session.command("op")
    after = session.plot()
    if after == before or not after.startswith("op"):
        raise TesterError(f"ngspice found no operating point {where}")
    if any("Transient op" in line for line in output):
        print(f"note: the operating point {where} converged only through a transient run", flush=True)
    return {"current": -session.value("vcore#branch"), "vdd": session.value("vdd"),
            "temp": session.value("meas_temp")}


def check_conditions(point, vdd, temp, where):
    if not (math.isfinite(point["vdd"]) and math.isfinite(point["temp"])):
        raise TesterError(f"garbled supply or temperature {where}: {point['vdd']} V, {point['temp']} C")
    if abs(point["vdd"] - vdd) > 1e-6 or abs(point["temp"] - temp) > 0.01:
        raise TesterError(f"the operating point {where} ran at {point['vdd']:.6g} V and {point['temp']:.6g} C, "
                          f"not {vdd:g} V and {temp:g} C")


# Trim in one session

def trim(session, deck, run):
    for setting in SETTINGS:
        session.command(setting)
    session.command(f"source {deck}")

    points = []
    for code in range(CODES):
        session.command(f"alterparam code={code}")
        session.command(f"alterparam vdd={TRIM_VDD}")
        session.command("reset")
        # reset restores the deck's .temp, so set the trim temperature after it
        session.command(f"option temp={TRIM_TEMP:g}")
        point = operating_point(session, f"at code {code}")
        print(f"code {code}: {point['current'] * 1e3:.4f} mA", flush=True)
        check_conditions(point, TRIM_VDD, TRIM_TEMP, f"at code {code}")
        points.append(point)

    readings = [point["current"] for point in points]
    reason = None
    try:
        code = choose_code(readings)
    except RejectedPart as rejection:
        code, reason = rejection.code, rejection.reason
    except GarbledReadings as error:
        raise TesterError(f"garbled readings: {error}") from None
    print(f"search at {TRIM_VDD:g} V and {TRIM_TEMP:g} C ended on code {code}, "
          f"{readings[code] * 1e3:.4f} mA", flush=True)
    if reason:
        print(f"rejected: {reason}", flush=True)

    # Hold the code at the run's own supply and temperature
    # reset brings back the header's .temp, and the check below holds it to SIGNOFF_TEMP.
    session.command(f"alterparam code={code}")
    session.command(f"alterparam vdd={run.vdd!r}")
    session.command("reset")
    held = operating_point(session, f"with code {code} held")
    check_conditions(held, run.vdd, run.temp, f"with code {code} held")
    if not math.isfinite(held["current"]) or held["current"] < -1e-9:
        raise TesterError(f"garbled core current with code {code} held: {held['current']} A")
    print(f"held at {held['vdd']:g} V and {held['temp']:g} C: {held['current'] * 1e3:.4f} mA", flush=True)

    return {"trim_code": code,
            "core_current_ma": held["current"] * 1e3,
            "untrimmed_code0_ma": readings[0] * 1e3,
            "untrimmed_code15_ma": readings[CODES - 1] * 1e3,
            "untrimmed_k": readings[0] / (CODE0_RATIO * TARGET * run.iref_scale),
            "trim_vdd": points[code]["vdd"],
            "trim_temp": points[code]["temp"],
            "trim_rejected": 1 if reason else 0}


# Cross-check with the plain-deck search

def run_batch(ngspice, deck, folder, environ, log):
    """Run one deck in batch mode and return its output; any failure raises."""
    write_spiceinit(folder, environ)
    try:
        done = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environ, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise TesterError(f"cannot start {ngspice}: {error}") from None
    log.write_text(done.stdout)
    if done.returncode < 0:
        try:
            name = signal.Signals(-done.returncode).name
        except ValueError:
            name = f"signal {-done.returncode}"
        raise TesterError(f"{deck.name} crashed ngspice ({name}), see {log}")
    if done.returncode != 0:
        raise TesterError(f"{deck.name} failed with ngspice exit {done.returncode}, see {log}")
    failed = [line.strip() for line in done.stdout.splitlines() if FAILURE.search(line)]
    if failed:
        raise TesterError(f"{deck.name} printed '{failed[0]}', see {log}")
    return done.stdout


def search_code(ngspice, deck, folder, environ):
    log = folder / "trim_search.log"
    return read_search(run_batch(ngspice, deck, folder, environ, log), log)


def read_search(output, log):
    """Code and rejection that benches/trim_search.inc printed, each exactly once."""
    codes = re.findall(r"(?m)^\s*trim_code\s*=\s*(\S+)\s*$", output)
    rejected = re.findall(r"(?m)^\s*trim_rejected\s*=\s*(\S+)\s*$", output)
    if len(codes) != 1 or len(rejected) != 1:
        raise TesterError(f"the search deck printed {len(codes)} trim_code and {len(rejected)} trim_rejected "
                          f"lines, not one each, see {log}")
    if not re.fullmatch(r"\d+", codes[0]) or not 0 <= int(codes[0]) < CODES:
        raise TesterError(f"the search deck printed a garbled code {codes[0]!r}, see {log}")
    if rejected[0] not in ("0", "1"):
        raise TesterError(f"the search deck printed a garbled trim_rejected {rejected[0]!r}, see {log}")
    return int(codes[0]), int(rejected[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the LNA core current with ngspice as the tester.")
    parser.add_argument("--top", default=str(TOP), help="top cell netlist (default ip/lna.spice)")
    parser.add_argument("--library", default=LIBRARY, help="ngspice shared library")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice program for the plain-deck search")
    parser.add_argument("--include", action="append", default=[],
                        help="deck lines placed after the bench, such as a defect of the part under test")
    options = parser.parse_args(argv)

    try:
        environ = dict(os.environ)
        run = read_environment(environ)
        top = existing_file("the top cell", options.top)
        extra = [existing_file("the include", include) for include in options.include]
        for path in (BENCH, SEARCH):
            if not path.is_file():
                raise TesterError(f"missing bench file {path}")
        print(f"trim tester: corner {run.corner}, {run.vdd:g} V, {run.temp:g} C, "
              f"iref_scale {run.iref_scale:g}, seed {run.seed or 'none'}", flush=True)

        # Trim and measure in one session
        deck = write_deck(run.folder / "trim_tester.sp", "LNA trim tester", run, top, extra)
        with open(run.folder / "trim_tester.log", "w") as log:
            session = Session(options.library, log)
            figures = trim(session, deck, run)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)

        # Repeat the search in a plain deck, except on a mismatch sample
        # trim_agreement reads the nominal runs only, so a sample's repeat would be read by no row.
        if run.seed:
            print(f"plain-deck search not repeated on mismatch sample {run.seed}", flush=True)
            return 0
        deck = write_deck(run.folder / "trim_search.sp", "LNA trim search cross-check", run, top, [*extra, SEARCH])
        code, rejected = search_code(options.ngspice, deck, run.folder, environ)
        print(f"plain-deck search chose code {code}, rejected {rejected}", flush=True)
        if rejected != figures["trim_rejected"]:
            print(f"note: the plain-deck search and the tester disagree on rejection "
                  f"({rejected} against {figures['trim_rejected']})", flush=True)
        print(f"search_code = {code}", flush=True)
        print(f"search_rejected = {rejected}", flush=True)
        print(f"code_difference = {abs(code - figures['trim_code'])}", flush=True)
    except TesterError as error:
        print(f"trim tester failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

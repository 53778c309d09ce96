#!/usr/bin/env python3
# LNA linearity bench

import concurrent.futures
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import linearity_fit as fit  # noqa: E402
from benches import model_fit  # noqa: E402
from benches import wiring  # noqa: E402
from model.run_model import ModelError, run_model  # noqa: E402
from trim import tester  # noqa: E402
from trim.tester import TesterError, existing_file, read_environment, read_search, run_batch  # noqa: E402

BENCH = ROOT / "benches" / "lna_bench.inc"
SEARCH = ROOT / "benches" / "trim_search.inc"
POWER_UP = ROOT / "benches" / "power_up.inc"
TOP = ROOT / "ip" / "lna.spice"

RING_IN_S = 8e-9
JOBS = 2
LOADS = ["Rmixer rfout mixgnd 50", "Cmixer rfout mixgnd 0.3p"]
SINK_FINGERS = 50

# The band sweep has 10 MHz steps, so 2.0, 2.44 and 3.0 GHz are its points 0, 44 and 100
BAND_SWEEP = "sp lin 101 2.0e9 3.0e9"
BAND_POINTS = {"band_low": 0, "tone": 44, "band_high": 100}

# Cases of the gain law on the extracted macro: codes at the run's reference, and the held code
# at 0.8 and 1.2 of it
CODE_CASES = {"code_0": 0, "code_7": 7, "code_15": 15}
IREF_CASES = {"iref_low": 0.8, "iref_high": 1.2}

# Load codes on the extracted macro at the held code, and on the schematic at the trim code
LOAD_CASES = {"load_0": 0, "load_15": 15, "load_31": 31}
SCHEMATIC_LOAD_CASES = {"load_0": 0, "load_31": 31}

CHECKED_CASES = model_fit.CODE_CASES + model_fit.BAND_CASES + model_fit.LOAD_CASES

# Two-tone level of the model, low enough against its own intercept that the fifth-order terms of
# the follower's clip stay out of the testbench's formula check
MODEL_TONE_DBM = -60.0
MODEL_TONE_BELOW_IIP3_DB = 50.0


class BenchError(Exception):
    pass


# Decks

def deck_text(title, run, cells, lines, control, code=None, pd_low=True):
    includes = [run.header, cells, TOP, BENCH]
    params = f".param vdd={run.vdd!r} iref_scale={run.iref_scale!r}"
    if code is not None:
        params += f" code={code}"
    pd = ["Vpd pd vss 0"] if pd_low else []
    return "\n".join([title, *(f'.include "{path}"' for path in includes), *pd, *lines,
                      *control, params, ".end"]) + "\n"


def trim_deck(run, cells):
    return deck_text("* LNA linearity, trim search on the schematic", run, cells,
                     ["Rsource rfin rfgnd 50", *LOADS], [f'.include "{SEARCH}"'])


PORTS = ["Vport1 rfin rfgnd dc 0 ac 1 portnum 1 z0 50", "Vport2 rfout mixgnd dc 0 ac 0 portnum 2 z0 50",
         "Cmixer rfout mixgnd 0.3p"]


def band_lines(suffix):
    lines = [BAND_SWEEP]
    for name, index in BAND_POINTS.items():
        lines += [f"let {name}_{suffix} = db(s_2_1[{index}])", f"print {name}_{suffix}"]
    return lines


def tone_lines(name, changes, before=()):
    lines = [f"alterparam {change}" for change in changes]
    return lines + ["reset", *before, f"sp lin 1 {fit.TONE_HZ!r} {fit.TONE_HZ!r}", f"let {name} = db(s_2_1)",
                    f"print {name}"]


def sp_deck(run):
    # The trim search leaves its code in trim_best, and each reset keeps the corner's temperature
    control = [f'.include "{SEARCH}"', ".control", "op",
               "let meas_vdd = v(vdd)", "let meas_temp = v(meas_temp)", "print meas_vdd meas_temp",
               *band_lines("sp_db"), "let s21_sp_db = tone_sp_db", "print s21_sp_db"]
    for name, code in CODE_CASES.items():
        control += tone_lines(f"{name}_sp_db", [f"code={code}"])
    for name, scale in IREF_CASES.items():
        control += tone_lines(f"{name}_sp_db", ["code=$&trim_best", f"iref_scale={scale * run.iref_scale!r}"])
    for name, load in LOAD_CASES.items():
        control += tone_lines(f"{name}_sp_db", ["code=$&trim_best", f"iref_scale={run.iref_scale!r}",
                                                f"load_code={load}"])
    control.append(".endc")
    return deck_text("* LNA linearity, S21 of the extracted macro", run, run.netlist, PORTS, control)


def model_deck(run, cells, code):
    # The follower's sink is read finger by finger, as the schematic draws it
    sink = " ".join(str(finger) for finger in range(1, SINK_FINGERS + 1))
    control = [".control", "op",
               "let meas_vdd = v(vdd)", "let meas_temp = v(meas_temp)", "print meas_vdd meas_temp",
               "let current = -i(vcore)", "let sink_current = 0", f"foreach finger {sink}",
               "let sink_current = sink_current + @m.xlna.xmacro.xsf.xm4_{$finger}.msky130_fd_pr__nfet_01v8[id]",
               "end", "print current sink_current", *band_lines("db")]
    for name, changed in (("code_0", 0), ("code_15", 15)):
        control += tone_lines(f"{name}_db", [f"code={changed}"],
                              ["op", f"let {name}_current = -i(vcore)", f"print {name}_current"])
    for name, load in SCHEMATIC_LOAD_CASES.items():
        control += tone_lines(f"{name}_db", [f"code={code}", f"load_code={load}"])
    control.append(".endc")
    return deck_text("* LNA linearity, model readings on the schematic", run, cells, PORTS, control, code)


# Power-up runs: the schematic's for the model, the extracted macro's to check it
POWER_UP_RUNS = {"schematic": "power_up_schematic", "extracted macro": "power_up_macro"}


def power_up_deck(run, cells, where):
    return deck_text(f"* LNA linearity, power-up of the {where}", run, cells, [],
                     [f'.include "{POWER_UP}"'], pd_low=False)


def level_deck(run, cells, code, level_dbm):
    amplitude = fit.amplitude_from_dbm(level_dbm)
    step = 1.0 / (fit.TONE_HZ * fit.POINTS_PER_PERIOD)
    stop = RING_IN_S + (fit.PERIODS * fit.POINTS_PER_PERIOD + 2) * step
    lines = [f"Vsource source rfgnd dc 0 sin(0 {amplitude!r} {fit.TONE_HZ!r})", "Rsource source rfin 50", *LOADS]
    control = [".control", "op",
               "let meas_vdd = v(vdd)", "let meas_temp = v(meas_temp)", "print meas_vdd meas_temp",
               "save v(rfout) v(source)",
               # Hold the step at the sample grid, so every level sees the same time points
               f"tran {step!r} {stop!r} {RING_IN_S!r} {step!r}",
               "linearize v(rfout) v(source)",
               "wrdata level.dat v(rfout) v(source)", ".endc"]
    return deck_text(f"* LNA linearity, {level_dbm:g} dBm", run, cells, lines, control, code)


# Runs

def printed(output, name, where):
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", output)
    if len(values) != 1:
        raise BenchError(f"{where} printed {len(values)} {name} lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{where} printed a garbled {name}: {values[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where} printed {name} = {values[0]}")
    return value


def check_conditions(output, run, where):
    point = {"vdd": printed(output, "meas_vdd", where), "temp": printed(output, "meas_temp", where)}
    tester.check_conditions(point, run.vdd, run.temp, where)


def simulate(folder, name, text, environ):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        return run_batch("ngspice", deck, folder, environ, folder / f"{name}.log")
    except TesterError as error:
        raise BenchError(str(error)) from None


def trim_code(output, log):
    code, rejected = read_search(output, log)
    if rejected:
        raise BenchError(f"the trim search in {log} rejected the part")
    return code


def run_level(run, cells, code, level_dbm, environ):
    folder = run.folder / "levels" / f"{level_dbm:+.3f}"
    output = simulate(folder, "level", level_deck(run, cells, code, level_dbm), environ)
    check_conditions(output, run, f"of the {level_dbm:g} dBm run")
    data = fit.read_wrdata(folder / "level.dat")
    source = fit.fundamental(data[:, 2], data[:, 3])
    output_tone = fit.fundamental(data[:, 0], data[:, 1])
    return {"level_dbm": level_dbm, "amplitude": abs(source), "gain": output_tone / source,
            "fundamental": abs(output_tone)}


def run_levels(run, cells, code, levels, environ, pool):
    jobs = {level: pool.submit(run_level, run, cells, code, level, environ) for level in levels}
    return {level: job.result() for level, job in jobs.items()}


# Schematic with the macro's wiring

def schematic_cells(run):
    texts = {name: existing_file(f"the schematic of {name}", str(path)).read_text()
             for name, path in wiring.SCHEMATICS.items()}
    hierarchy = wiring.Hierarchy(texts)
    text, carried, left_out = wiring.wired_schematic(hierarchy, run.netlist.read_text())
    print(f"{hierarchy.top}: schematic with {carried * 1e15:.1f} fF of extracted wiring, "
          f"{left_out * 1e15:.1f} fF on nets that the schematic does not name left out", flush=True)
    cells = run.folder / "schematic_cells.spice"
    cells.write_text("* Schematics of the LNA macro\n\n" + text)
    return cells


def write_results(run, results, staircase, figures):
    rows = ["kind,level_dbm,x_amplitude_v,fundamental_v,phase_deg"]
    for level in sorted(results):
        result = results[level]
        kind = "staircase" if level in staircase else "compression"
        rows.append(f"{kind},{level:.3f},{result['amplitude']:.9g},{result['fundamental']:.9g},"
                    f"{math.degrees(math.atan2(result['gain'].imag, result['gain'].real)):.6f}")
    (run.folder / "sweep.csv").write_text("\n".join(rows) + "\n")
    (run.folder / "fit.json").write_text(json.dumps({"corner": run.corner, **figures}, indent=2) + "\n")


def read_figures(output, names, where):
    return {name: printed(output, name, where) for name in names}


def read_power_up(job, run, where):
    output = job.result()
    check_conditions(output, run, f"of the power-up of the {where}")
    trim_code(output, run.folder / POWER_UP_RUNS[where] / "power_up.log")
    return read_figures(output, ("half_ns", "settle_ns"), f"the power-up of the {where}")


def measure(run, environ):
    start = time.time()
    cells = schematic_cells(run)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:

        # Trim the schematic, and take S21 of the extracted macro after its own trim
        trim_job = pool.submit(simulate, run.folder / "trim", "trim", trim_deck(run, cells), environ)
        sp_job = pool.submit(simulate, run.folder / "sp", "sp", sp_deck(run), environ)

        # Time the power-up of both
        power_jobs = {where: pool.submit(simulate, run.folder / POWER_UP_RUNS[where], "power_up",
                                         power_up_deck(run, netlist, where), environ)
                      for where, netlist in (("schematic", cells), ("extracted macro", run.netlist))}
        code = trim_code(trim_job.result(), run.folder / "trim" / "trim.log")
        model_job = pool.submit(simulate, run.folder / "model_readings", "model_readings",
                                model_deck(run, cells, code), environ)

        # Sweep the first staircase and the compression levels
        first = fit.staircase_levels(fit.STAIRCASE_TOP_DBM + fit.COMPRESSION_MARGIN_DB)
        results = run_levels(run, cells, code, sorted(set(first + fit.COMPRESSION_LEVELS_DBM)), environ, pool)
        first_fit = fit.fit_coefficients([results[level]["amplitude"] for level in first],
                                         [results[level]["gain"] for level in first])
        above = [level for level in results if level >= first[-1]]
        p1db = fit.compression_point(above, [results[level]["gain"] for level in above], first_fit["a1"])

        # Keep the staircase 10 dB under compression
        staircase = fit.staircase_levels(p1db)
        missing = [level for level in staircase if level not in results]
        if missing:
            print(f"compression at {p1db:.2f} dBm moves the staircase to {staircase}", flush=True)
            results.update(run_levels(run, cells, code, missing, environ, pool))

        # Read the extracted macro's S21 cases
        sp_output = sp_job.result()
        check_conditions(sp_output, run, "of the S21 run")
        sp_code = trim_code(sp_output, run.folder / "sp" / "sp.log")
        s21_sp = printed(sp_output, "s21_sp_db", "the S21 run")
        transistor = {f"{name}_s21_db": printed(sp_output, f"{name}_sp_db", "the S21 run")
                      for name in ("band_low", "band_high", *CODE_CASES, *IREF_CASES, *LOAD_CASES)}
        print(f"trim code {code} on the schematic, {sp_code} on the extracted macro", flush=True)

        # Read the schematic for the gain law, the band and the clip
        model_output = model_job.result()
        check_conditions(model_output, run, "of the model readings")
        schematic = read_figures(model_output, ("current", "sink_current", "band_low_db", "tone_db",
                                                "band_high_db", "code_0_current", "code_0_db",
                                                "code_15_current", "code_15_db",
                                                *(f"{name}_db" for name in SCHEMATIC_LOAD_CASES)),
                                 "the model readings")
        powered = {where: read_power_up(job, run, where) for where, job in power_jobs.items()}

    for level in sorted(results):
        result = results[level]
        print(f"{level:8.3f} dBm: S21 {fit.s21_db(result['gain']):.4f} dB", flush=True)

    # Fit the staircase
    # The cubic leaves out the second-order terms and the memory of the tuned load. A second-order
    # product that the load or the bias network turns back into the band (the tone spacing on vg1
    # and vsf, 2f on d2) adds to the third-order product of a two-tone test, but a single tone sees
    # it only as compression. Each level is read after 8 ns, so slow bias shifts (Rg node, follower
    # sink) are not in a1 and a3. The complex fit keeps the AM-PM part of a3 in its size.
    coefficients = fit.fit_coefficients([results[level]["amplitude"] for level in staircase],
                                        [results[level]["gain"] for level in staircase])
    if coefficients["fifth_order_share"] > fit.FIFTH_ORDER_LIMIT:
        raise BenchError(f"the fifth-order term is {coefficients['fifth_order_share']:.3f} of the third at "
                         f"{staircase[-1]:g} dBm, above {fit.FIFTH_ORDER_LIMIT:g}, so the staircase is not weakly "
                         f"non-linear")

    # Set the model's parameters from the schematic
    readings = {**schematic, "iref_scale": run.iref_scale, **powered["schematic"]}
    parameters = model_fit.parameters(coefficients, readings)
    for name, value in parameters.items():
        print(f"model {name} = {value:.6g}", flush=True)
    _, load_miss = model_fit.load_step(model_fit.load_readings(readings))
    print(f"the load law misses the schematic by {load_miss:.3f} dB at most", flush=True)

    # Run the model with the corner's parameters
    formula = fit.cubic_iip3_dbm(coefficients["a1"], coefficients["a3"])
    tone = min(MODEL_TONE_DBM, formula - MODEL_TONE_BELOW_IIP3_DB)
    conditions = {"code": code, "held_code": sp_code, "load_code": model_fit.DEFAULT_LOAD_CODE,
                  "iref_scale": run.iref_scale, "vdd": run.vdd, "two_tone_dbm": tone}
    try:
        model = run_model(parameters, run.folder / "model", conditions)
    except ModelError as error:
        raise BenchError(f"the model run failed: {error}") from None

    # Check the model against the transistors
    code_error, code_case = model_fit.worst_difference(model, transistor, model_fit.CODE_CASES)
    band_error, band_case = model_fit.worst_difference(model, transistor, model_fit.BAND_CASES)
    load_error, load_case = model_fit.worst_difference(model, transistor, model_fit.LOAD_CASES)
    small_signal = 10.0 ** (model["s21_db"] / 20.0)
    model_p1db = fit.compression_point([level for level, _ in model["compression"]],
                                       [10.0 ** (gain / 20.0) for _, gain in model["compression"]], small_signal)
    settle_error = model_fit.relative_error(model["settle_ns"], powered["extracted macro"]["settle_ns"])
    print(f"model against the extracted macro: S21 worst at {code_case} by {code_error:.3f} dB, load codes "
          f"worst at {load_case} by {load_error:.3f} dB, band edges worst at {band_case} by {band_error:.3f} dB, "
          f"P1dB {model_p1db:.2f} against {p1db:.2f} dBm, settling {model['settle_ns']:.1f} against "
          f"{powered['extracted macro']['settle_ns']:.1f} ns", flush=True)

    figures = {"trim_code": code, "sp_trim_code": sp_code,
               "a1": coefficients["a1"], "a3": coefficients["a3"], "a5": coefficients["a5"],
               "a3_phase_deg": coefficients["a3_phase_deg"],
               "fifth_order_share": coefficients["fifth_order_share"],
               "fit_residual_db": coefficients["residual_db"],
               "top_level_dbm": staircase[-1], "p1db_dbm": p1db,
               "iip3_dbm": model["iip3_dbm"], "iip3_formula_dbm": formula, "model_tone_dbm": tone,
               "s21_sp_db": s21_sp, "s21_model_db": model["s21_db"],
               "s21_error_db": fit.s21_error_db(model["s21_db"], s21_sp),
               "code_s21_error_db": code_error, "load_s21_error_db": load_error, "load_fit_miss_db": load_miss,
               "band_error_db": band_error,
               "model_p1db_dbm": model_p1db, "p1db_error_db": abs(model_p1db - p1db),
               "settle_ns": powered["extracted macro"]["settle_ns"], "model_settle_ns": model["settle_ns"],
               "settle_error": settle_error,
               **{f"model_{name}": value for name, value in parameters.items()},
               **{f"model_{name}": model[name] for name in CHECKED_CASES},
               **{f"sp_{name}": transistor[name] for name in CHECKED_CASES}}
    write_results(run, results, staircase, figures)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
    figures["wall_s"] = time.time() - start
    return figures


def main():
    try:
        environ = dict(os.environ)
        run = read_environment(environ)
        for path in (BENCH, SEARCH, POWER_UP, TOP):
            existing_file("a bench file", str(path))
        print(f"linearity: corner {run.corner}, {run.vdd:g} V, {run.temp:g} C", flush=True)
        figures = measure(run, environ)
    except (BenchError, TesterError, fit.LinearityError, model_fit.ModelFitError, wiring.WiringError) as error:
        print(f"linearity failed: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

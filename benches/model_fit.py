#!/usr/bin/env python3
# LNA model parameters and checks

import math

import numpy as np
from scipy.optimize import least_squares

# The current-trim mode runs at the load-trim bench's default code, where GAIN_REF is read
from benches.load_trim import CODES as LOAD_CODES, DEFAULT_CODE as DEFAULT_LOAD_CODE

TARGET_CURRENT = 4e-3
RATIO_BASE = 0.80
RATIO_STEP = 0.032
CODES = range(16)

TONE_HZ = 2.44e9
BAND_LOW_HZ = 2.0e9
BAND_HIGH_HZ = 3.0e9

# Mixer input, 50 ohm in parallel with 0.3 pF
MIXER_OHMS = 50.0
MIXER_FARADS = 0.3e-12

# A settled current lies within 2% of its final value
SETTLE_BAND = 0.02

# A single resonator must give both band edges within this
BAND_FIT_TOLERANCE_DB = 0.01

CODE_CASES = ("code_0_s21_db", "code_7_s21_db", "code_15_s21_db", "iref_low_s21_db", "iref_high_s21_db")
BAND_CASES = ("band_low_s21_db", "band_high_s21_db")
LOAD_CASES = ("load_0_s21_db", "load_15_s21_db", "load_31_s21_db")

# Schematic readings of S21 at the load codes, tone_db at the default code
LOAD_READINGS = {0: "load_0_db", DEFAULT_LOAD_CODE: "tone_db", 31: "load_31_db"}


class ModelFitError(Exception):
    pass


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelFitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelFitError(f"{name} is not finite: {value!r}")
    return number


def positive(name, value):
    number = finite(name, value)
    if number <= 0:
        raise ModelFitError(f"{name} must be positive, not {number:g}")
    return number


def ratio(code):
    if code not in CODES:
        raise ModelFitError(f"code {code!r} is not one of 0 to 15")
    return RATIO_BASE + RATIO_STEP * code


# Bias

def untrimmed_k(currents, iref_scale=1.0):
    """k of I = k 4 mA iref_scale (0.80 + 0.032 code), least squares over the codes read."""
    if len(currents) < 2:
        raise ModelFitError("untrimmed k needs the core current at two codes or more")
    scale = positive("iref_scale", iref_scale)
    ratios = np.array([ratio(code) for code in currents])
    values = np.array([positive(f"the core current at code {code}", current) for code, current in currents.items()])
    return float(np.dot(values, ratios) / np.dot(ratios, ratios) / (TARGET_CURRENT * scale))


def gain_exponent(low_current, low_db, high_current, high_db):
    """n of a gain that follows the core current as I ** n, from two readings."""
    low_current = positive("the lower current", low_current)
    high_current = positive("the higher current", high_current)
    low_db = finite("the gain at the lower current", low_db)
    high_db = finite("the gain at the higher current", high_db)
    if high_current <= low_current:
        raise ModelFitError(f"the currents {low_current:g} and {high_current:g} A are not in rising order")
    return (high_db - low_db) / 20.0 * math.log(10.0) / math.log(high_current / low_current)


# Follower clip

def mixer_ohms(hertz=TONE_HZ):
    """|Z| of the mixer input."""
    hertz = positive("frequency", hertz)
    return MIXER_OHMS / math.hypot(1.0, 2.0 * math.pi * hertz * MIXER_OHMS * MIXER_FARADS)


def clip_voltage(sink_current):
    """Peak rfout at which the follower's sink current is all in the mixer input."""
    return positive("the follower's sink current", sink_current) * mixer_ohms()


# Tuned load

def resonator_db(hertz, centre, quality):
    offset = hertz / centre - centre / hertz
    return -10.0 * math.log10(1.0 + (quality * offset) ** 2)


def band_fit(low_db, tone_db, high_db):
    """Centre and Q of one resonator through S21 at 2.0, 2.44 and 3.0 GHz, in dB."""
    low = finite("S21 at 2.0 GHz", low_db) - finite("S21 at 2.44 GHz", tone_db)
    high = finite("S21 at 3.0 GHz", high_db) - tone_db
    if low >= 0 or high >= 0:
        raise ModelFitError(f"S21 at 2.0 and 3.0 GHz is {low:+.3f} and {high:+.3f} dB from 2.44 GHz, "
                            f"so 2.44 GHz is not inside a band")

    def residual(point):
        centre, quality = math.exp(point[0]), math.exp(point[1])
        tone = resonator_db(TONE_HZ, centre, quality)
        return [resonator_db(BAND_LOW_HZ, centre, quality) - tone - low,
                resonator_db(BAND_HIGH_HZ, centre, quality) - tone - high]

    solution = least_squares(residual, [math.log(TONE_HZ), math.log(2.0)], xtol=1e-12, ftol=1e-12)
    miss = max(abs(value) for value in residual(solution.x))
    if miss > BAND_FIT_TOLERANCE_DB:
        raise ModelFitError(f"one resonator misses S21 at the band edges by {miss:.3f} dB "
                            f"({low:+.3f} and {high:+.3f} dB from 2.44 GHz)")
    return math.exp(solution.x[0]), math.exp(solution.x[1])


# Load trim

def load_db(code, step):
    """S21 at a load code against the default code, in dB, when every unit adds step of the code-0 conductance."""
    if code not in LOAD_CODES:
        raise ModelFitError(f"load code {code!r} is not one of 0 to 31")
    return 20.0 * math.log10((1.0 + step * DEFAULT_LOAD_CODE) / (1.0 + step * code))


def load_readings(schematic):
    missing = [name for name in LOAD_READINGS.values() if name not in schematic]
    if missing:
        raise ModelFitError(f"the schematic readings have no {', '.join(missing)}")
    return {code: finite(f"S21 at load code {code}", schematic[name]) for code, name in LOAD_READINGS.items()}


def load_step(readings):
    """Conductance of one load unit over the code-0 load, and the law's largest miss in dB."""
    for code in readings:
        if code not in LOAD_CODES:
            raise ModelFitError(f"load code {code!r} is not one of 0 to 31")
    if DEFAULT_LOAD_CODE not in readings or len(readings) < 2:
        raise ModelFitError(f"the load step needs S21 at load code {DEFAULT_LOAD_CODE} and at another code")
    codes = sorted(readings)
    values = [finite(f"S21 at load code {code}", readings[code]) for code in codes]
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        listed = ", ".join(f"{value:.3f} dB at {code}" for code, value in zip(codes, values))
        raise ModelFitError(f"S21 does not fall with the load code ({listed})")

    # Start from the end codes, then fit in dB about the default code, where GAIN_REF holds
    lowest, highest = codes[0], codes[-1]
    ratio = 10.0 ** ((readings[lowest] - readings[highest]) / 20.0)
    if highest - ratio * lowest <= 0:
        raise ModelFitError(f"S21 falls {readings[lowest] - readings[highest]:.3f} dB from load code {lowest} "
                            f"to {highest}, more than any load step gives")
    start = (ratio - 1.0) / (highest - ratio * lowest)

    def residual(point):
        step = math.exp(point[0])
        return [load_db(code, step) - (readings[code] - readings[DEFAULT_LOAD_CODE])
                for code in codes if code != DEFAULT_LOAD_CODE]

    solution = least_squares(residual, [math.log(start)], xtol=1e-12, ftol=1e-12)
    return math.exp(solution.x[0]), max(abs(value) for value in residual(solution.x))


# Enable

def enable_fit(half_s, settle_s):
    """Delay and time constant of a delayed one-pole rise through its 50% and 98% times."""
    half_s = positive("the 50% time", half_s)
    settle_s = positive("the settling time", settle_s)
    if settle_s <= half_s:
        raise ModelFitError(f"the current settles at {settle_s * 1e9:.1f} ns, before its 50% time "
                            f"of {half_s * 1e9:.1f} ns")
    tau = (settle_s - half_s) / math.log(0.5 / SETTLE_BAND)
    delay = half_s - tau * math.log(2.0)
    if delay < 0:
        raise ModelFitError(f"the 50% and 98% times {half_s * 1e9:.1f} and {settle_s * 1e9:.1f} ns "
                            f"give a negative delay")
    return delay, tau


# Checks against the transistors

def worst_difference(model, transistor, names):
    """Largest absolute difference in dB over the named cases, and its case."""
    worst = None
    for name in names:
        if name not in model or name not in transistor:
            raise ModelFitError(f"{name} is missing from the {'model' if name not in model else 'transistor'} figures")
        difference = abs(finite(f"model {name}", model[name]) - finite(f"transistor {name}", transistor[name]))
        if worst is None or difference > worst[0]:
            worst = (difference, name)
    if worst is None:
        raise ModelFitError("no case to compare")
    return worst


def relative_error(model, transistor):
    model = positive("the model's figure", model)
    transistor = positive("the transistors' figure", transistor)
    return abs(model - transistor) / transistor


def parameters(fit, schematic):
    """Model parameters referred to rfin, from the staircase fit in x and the schematic readings."""
    low_current = schematic["code_0_current"]
    high_current = schematic["code_15_current"]
    centre, quality = band_fit(schematic["band_low_db"], schematic["tone_db"], schematic["band_high_db"])
    delay, tau = enable_fit(schematic["half_ns"] * 1e-9, schematic["settle_ns"] * 1e-9)
    step, _ = load_step(load_readings(schematic))

    # x is twice rfin, so a1 doubles and a3 grows eightfold
    return {"k_untrimmed": untrimmed_k({0: low_current, 15: high_current}, schematic["iref_scale"]),
            "current_ref": positive("the core current at the trim code", schematic["current"]),
            "gain_ref": 2.0 * positive("a1", fit["a1"]),
            "gain_exponent": gain_exponent(low_current, schematic["code_0_db"], high_current,
                                           schematic["code_15_db"]),
            "a3": 8.0 * finite("a3", fit["a3"]),
            "clip_v": clip_voltage(schematic["sink_current"]),
            "band_hz": centre,
            "band_q": quality,
            "load_step": step,
            "enable_delay": delay,
            "enable_tau": tau}

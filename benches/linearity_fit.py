#!/usr/bin/env python3
# LNA linearity measurements

import math

import numpy as np

SOURCE_OHMS = 50.0
TONE_HZ = 2.44e9

# Staircase and compression plan, available input power in dBm
FIRST_LEVEL_DBM = -40.0
STAIRCASE_LEVELS = 6
STAIRCASE_TOP_DBM = -30.0
COMPRESSION_MARGIN_DB = 10.0
LEAST_SPAN_DB = 6.0
COMPRESSION_LEVELS_DBM = [-28.0 + 2.0 * step for step in range(13)]

# Fifth-order term against the third at the top level
FIFTH_ORDER_LIMIT = 0.25

# Sample grid of the transient, points a period and periods read
POINTS_PER_PERIOD = 128
PERIODS = 10
UNIFORM_TOLERANCE = 1e-3


class LinearityError(Exception):
    pass


# Power and amplitude

def amplitude_from_dbm(level_dbm):
    """Source amplitude x whose available power x^2 / (8 Rs) is level_dbm."""
    if not math.isfinite(level_dbm):
        raise LinearityError(f"level {level_dbm} dBm is not finite")
    return math.sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (level_dbm / 10.0))


def dbm_from_amplitude(amplitude):
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise LinearityError(f"amplitude {amplitude} V is not a positive number")
    return 10.0 * math.log10(amplitude ** 2 / (8.0 * SOURCE_OHMS) / 1e-3)


def s21_db(gain):
    """S21 = 2 v(rfout) / x, from the complex ratio of fundamentals."""
    return 20.0 * math.log10(2.0 * abs(gain))


# Fundamental of one transient

def read_wrdata(path, columns=4):
    """Rows of an ngspice wrdata file; every line must hold exactly `columns` numbers."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LinearityError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise LinearityError(f"{path.name} line {number} has {len(fields)} fields, not {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise LinearityError(f"{path.name} line {number} is garbled: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise LinearityError(f"{path.name} line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise LinearityError(f"{path.name} holds no data")
    return np.array(rows)


def fundamental(time, signal, frequency=TONE_HZ, points=POINTS_PER_PERIOD, periods=PERIODS):
    """Complex amplitude at `frequency` over the first whole periods of a uniform grid."""
    return tone(time, signal, frequency, 1.0 / (frequency * points), points * periods)


def tone(time, signal, frequency, step, count):
    """Complex amplitude at `frequency` over the first `count` samples, `step` apart."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise LinearityError("time and signal differ in shape")
    if len(time) < count:
        raise LinearityError(f"{len(time)} samples, but the window needs {count}")
    if not (np.all(np.isfinite(time[:count])) and np.all(np.isfinite(signal[:count]))):
        raise LinearityError("the samples hold a value that is not finite")
    spacing = np.diff(time[:count])
    if np.max(np.abs(spacing - step)) > UNIFORM_TOLERANCE * step:
        raise LinearityError(f"the samples are not on a uniform grid of {step * 1e12:.4g} ps")
    window = time[:count] - time[0]
    return 2.0 * np.mean(signal[:count] * np.exp(-2j * np.pi * frequency * window))


# Cubic fit

def fit_coefficients(amplitudes, gains, order=5):
    """a1, a3 and a5 of rfout = a1 x + a3 x^3 + a5 x^5 at the fundamental.

    gains are complex ratios of output fundamental to source amplitude. The fundamental of
    a x^3 is (3/4) a A^3 and of a x^5 (5/8) a A^5, so the ratio is fitted as
    g1 + g3 A^2 + g5 A^4 with complex g. a1 is |g1|, and a3 and a5 take their size from
    |g3| and |g5| and their sign from the part in phase with g1.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    terms = {3: 2, 5: 3}.get(order)
    if terms is None:
        raise LinearityError(f"order {order} is neither 3 nor 5")
    if amplitudes.shape != gains.shape or amplitudes.ndim != 1:
        raise LinearityError("amplitudes and gains differ in shape")
    if len(amplitudes) < terms + 3:
        raise LinearityError(f"{len(amplitudes)} levels are too few for a fit of order {order}")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise LinearityError("a level or a gain is not finite")
    if np.any(amplitudes <= 0) or len(set(amplitudes.tolist())) != len(amplitudes):
        raise LinearityError("the amplitudes must be positive and distinct")

    matrix = np.vstack([amplitudes ** (2 * power) for power in range(terms)]).T.astype(complex)
    solution, *_ = np.linalg.lstsq(matrix, gains, rcond=None)
    g1 = solution[0]
    if abs(g1) == 0:
        raise LinearityError("the fitted linear gain is zero")

    def signed(value, scale):
        in_phase = (value / g1).real
        return scale * abs(value) * (1.0 if in_phase >= 0 else -1.0)

    fitted = matrix @ solution
    residual_db = float(np.max(np.abs(20.0 * np.log10(np.abs(fitted) / np.abs(gains)))))
    top = float(np.max(amplitudes))
    g3 = solution[1]
    g5 = solution[2] if terms == 3 else 0.0
    third = abs(g3) * top ** 2
    return {"a1": float(abs(g1)),
            "a3": signed(g3, 4.0 / 3.0),
            "a5": signed(g5, 8.0 / 5.0) if terms == 3 else 0.0,
            "a3_phase_deg": float(np.degrees(np.angle(g3 / g1))),
            "fifth_order_share": float(abs(g5) * top ** 4 / third) if third > 0 else math.inf,
            "residual_db": residual_db}


def cubic_iip3_dbm(a1, a3):
    """Input intercept of rfout = a1 x + a3 x^3, available power at the source."""
    if not (math.isfinite(a1) and math.isfinite(a3)) or a1 <= 0 or a3 == 0:
        raise LinearityError(f"a1 = {a1} and a3 = {a3} give no intercept")
    return dbm_from_amplitude(math.sqrt(4.0 / 3.0 * a1 / abs(a3)))


# Compression

def compression_point(levels_dbm, gains, small_signal):
    """Input level at which |gain| first falls 1 dB below |small_signal|, interpolated in dB."""
    if len(levels_dbm) != len(gains) or len(levels_dbm) < 2:
        raise LinearityError("compression needs at least two levels with a gain each")
    points = sorted(zip(levels_dbm, gains), key=lambda point: point[0])
    if not all(math.isfinite(level) and np.isfinite(gain) for level, gain in points):
        raise LinearityError("a compression level or gain is not finite")
    if abs(small_signal) == 0 or not np.isfinite(small_signal):
        raise LinearityError("the small-signal gain is zero or not finite")
    reference = 20.0 * math.log10(abs(small_signal))
    drops = [(level, 20.0 * math.log10(abs(gain)) - reference) for level, gain in points]
    if drops[0][1] <= -1.0:
        raise LinearityError(f"the gain is already 1 dB down at the lowest level, {drops[0][0]:g} dBm")
    for (low, low_drop), (high, high_drop) in zip(drops, drops[1:]):
        if high_drop <= -1.0:
            return low + (high - low) * (-1.0 - low_drop) / (high_drop - low_drop)
    raise LinearityError(f"the gain never falls 1 dB up to {drops[-1][0]:g} dBm")


def staircase_levels(p1db_dbm):
    """Six levels from -40 dBm, the top 10 dB or more below the compression point."""
    if not math.isfinite(p1db_dbm):
        raise LinearityError("the compression point is not finite")
    top = min(STAIRCASE_TOP_DBM, math.floor(2.0 * (p1db_dbm - COMPRESSION_MARGIN_DB)) / 2.0)
    if top - FIRST_LEVEL_DBM < LEAST_SPAN_DB:
        raise LinearityError(f"the compression point at {p1db_dbm:.2f} dBm leaves less than "
                             f"{LEAST_SPAN_DB:g} dB of staircase above {FIRST_LEVEL_DBM:g} dBm")
    step = (top - FIRST_LEVEL_DBM) / (STAIRCASE_LEVELS - 1)
    return [round(FIRST_LEVEL_DBM + step * index, 3) for index in range(STAIRCASE_LEVELS)]


def s21_error_db(model_db, transistor_db):
    for name, value in (("model S21", model_db), ("transistor S21", transistor_db)):
        if not math.isfinite(value):
            raise LinearityError(f"{name} is not finite")
    return abs(model_db - transistor_db)

# Tests of the linearity measurements

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import linearity  # noqa: E402
from benches import linearity_fit as fit  # noqa: E402

A1 = 2.8
A3 = -10.0


def cubic_gains(amplitudes, a1=A1, a3=A3, a5=0.0, phase3_deg=0.0):
    """Ratio of output fundamental to source amplitude for a known polynomial."""
    rotation = np.exp(1j * np.radians(phase3_deg))
    amplitudes = np.asarray(amplitudes)
    return a1 + 0.75 * a3 * rotation * amplitudes ** 2 + 0.625 * a5 * amplitudes ** 4


def staircase_amplitudes():
    return [fit.amplitude_from_dbm(level) for level in fit.staircase_levels(-20.0)]


# Power and amplitude

def test_available_power_of_the_source():
    print("checking x^2 / (8 x 50 ohm) at -40 dBm")
    assert fit.amplitude_from_dbm(-40.0) == pytest.approx(6.32456e-3, rel=1e-5)
    assert fit.dbm_from_amplitude(0.2) == pytest.approx(10 * math.log10(0.04 / 400 / 1e-3), abs=1e-9)
    assert fit.dbm_from_amplitude(fit.amplitude_from_dbm(-17.3)) == pytest.approx(-17.3, abs=1e-9)


@pytest.mark.parametrize("amplitude", [0.0, -1.0, math.nan])
def test_amplitude_must_be_positive(amplitude):
    with pytest.raises(fit.LinearityError):
        fit.dbm_from_amplitude(amplitude)


def test_s21_is_twice_the_output_over_the_source():
    assert fit.s21_db(2.8 + 0j) == pytest.approx(20 * math.log10(5.6), abs=1e-12)
    assert fit.s21_db(-2.8j) == pytest.approx(20 * math.log10(5.6), abs=1e-12)


# Fundamental of a transient

def sampled(amplitude, phase_deg, points=fit.POINTS_PER_PERIOD, periods=fit.PERIODS, start=8e-9):
    step = 1.0 / (fit.TONE_HZ * points)
    time = start + step * np.arange(points * periods + 2)
    phase = np.radians(phase_deg)
    signal = amplitude * np.cos(2 * np.pi * fit.TONE_HZ * (time - start) + phase)
    # A second harmonic and an offset must not leak into the fundamental
    signal += 0.3 * amplitude * np.cos(4 * np.pi * fit.TONE_HZ * (time - start)) + 0.7
    return time, signal


@pytest.mark.parametrize("amplitude,phase", [(0.05, 30.0), (0.1, -150.0)])
def test_fundamental_of_a_known_tone(amplitude, phase):
    print(f"tone of {amplitude} V at {phase} degrees")
    time, signal = sampled(amplitude, phase)
    value = fit.fundamental(time, signal)
    assert abs(value) == pytest.approx(amplitude, rel=1e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(phase, abs=1e-6)


def test_fundamental_refuses_a_short_record():
    time, signal = sampled(0.05, 0.0, periods=fit.PERIODS - 1)
    with pytest.raises(fit.LinearityError, match="window needs"):
        fit.fundamental(time, signal)


def test_fundamental_refuses_an_uneven_grid():
    time, signal = sampled(0.05, 0.0)
    time[100] += 0.2 * (time[1] - time[0])
    with pytest.raises(fit.LinearityError, match="uniform grid"):
        fit.fundamental(time, signal)


def test_fundamental_refuses_a_value_that_is_not_finite():
    time, signal = sampled(0.05, 0.0)
    signal[10] = math.nan
    with pytest.raises(fit.LinearityError, match="not finite"):
        fit.fundamental(time, signal)


def test_wrdata_reading(tmp_path):
    path = tmp_path / "level.dat"
    path.write_text(" 1.0e-9 2.0e-3 1.0e-9 3.0e-3\n 2.0e-9 4.0e-3 2.0e-9 5.0e-3\n")
    data = fit.read_wrdata(path)
    assert data.shape == (2, 4)
    assert data[1, 3] == pytest.approx(5.0e-3)


@pytest.mark.parametrize("text,message", [("", "no data"),
                                          ("1 2 3\n", "3 fields"),
                                          ("1 2 x 4\n", "garbled"),
                                          ("1 2 nan 4\n", "not finite")])
def test_wrdata_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "level.dat"
    path.write_text(text)
    with pytest.raises(fit.LinearityError, match=message):
        fit.read_wrdata(path)


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(fit.LinearityError, match="cannot read"):
        fit.read_wrdata(tmp_path / "level.dat")


# Cubic fit

@pytest.mark.parametrize("a3", [A3, -A3, 2 * A3])
def test_fit_returns_the_known_cubic(a3):
    print(f"fitting a1 = {A1}, a3 = {a3}")
    amplitudes = staircase_amplitudes()
    result = fit.fit_coefficients(amplitudes, cubic_gains(amplitudes, a3=a3))
    assert result["a1"] == pytest.approx(A1, rel=1e-9)
    assert result["a3"] == pytest.approx(a3, rel=1e-6)
    assert abs(result["fifth_order_share"]) < 1e-6
    assert result["residual_db"] < 1e-9


def test_fit_returns_a_fifth_order_term_and_its_share():
    amplitudes = staircase_amplitudes()
    result = fit.fit_coefficients(amplitudes, cubic_gains(amplitudes, a5=-3000.0))
    top = max(amplitudes)
    assert result["a3"] == pytest.approx(A3, rel=1e-6)
    assert result["a5"] == pytest.approx(-3000.0, rel=1e-5)
    assert result["fifth_order_share"] == pytest.approx(0.625 * 3000 * top ** 2 / (0.75 * 10), rel=1e-5)


def test_fit_keeps_the_size_of_a_rotated_third_order_term():
    amplitudes = staircase_amplitudes()
    result = fit.fit_coefficients(amplitudes, cubic_gains(amplitudes, phase3_deg=20.0))
    assert result["a3"] == pytest.approx(A3, rel=1e-6)
    assert result["a3_phase_deg"] == pytest.approx(-160.0, abs=1e-6)


def test_fit_of_order_three_ignores_nothing_it_is_given():
    amplitudes = staircase_amplitudes()
    result = fit.fit_coefficients(amplitudes, cubic_gains(amplitudes), order=3)
    assert result["a3"] == pytest.approx(A3, rel=1e-9)
    assert result["a5"] == 0.0


@pytest.mark.parametrize("change", ["few", "repeat", "nan", "zero", "shape", "order"])
def test_fit_refuses_bad_input(change):
    amplitudes = staircase_amplitudes()
    gains = list(cubic_gains(amplitudes))
    order = 5
    if change == "few":
        amplitudes, gains = amplitudes[:5], gains[:5]
    elif change == "repeat":
        amplitudes[2] = amplitudes[1]
    elif change == "nan":
        gains[3] = complex(math.nan, 0)
    elif change == "zero":
        amplitudes[0] = 0.0
    elif change == "shape":
        gains = gains[:-1]
    else:
        order = 4
    with pytest.raises(fit.LinearityError):
        fit.fit_coefficients(amplitudes, gains, order=order)


def test_intercept_of_a_known_cubic():
    expected = 10 * math.log10(4 / 3 * A1 / 10 / 400 / 1e-3)
    assert fit.cubic_iip3_dbm(A1, A3) == pytest.approx(expected, abs=1e-9)
    assert fit.cubic_iip3_dbm(A1, -A3) == pytest.approx(expected, abs=1e-9)
    assert fit.cubic_iip3_dbm(A1, 2 * A3) == pytest.approx(expected - 10 * math.log10(2), abs=1e-9)
    with pytest.raises(fit.LinearityError):
        fit.cubic_iip3_dbm(A1, 0.0)


# Compression

def cubic_p1db(a1=A1, a3=A3):
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(a3) / a1))
    return fit.dbm_from_amplitude(amplitude)


def test_compression_of_a_known_cubic_in_both_orders():
    levels = [-30.0 + 0.25 * step for step in range(100)]
    gains = [cubic_gains(fit.amplitude_from_dbm(level)) for level in levels]
    expected = cubic_p1db()
    print(f"cubic compression point {expected:.3f} dBm")
    assert fit.compression_point(levels, gains, A1) == pytest.approx(expected, abs=0.02)
    assert fit.compression_point(levels[::-1], gains[::-1], A1) == pytest.approx(expected, abs=0.02)


def test_compression_takes_the_lowest_crossing_in_both_orders():
    levels = [-24.0, -22.0, -20.0, -18.0, -16.0]
    drops_db = [0.0, -0.5, -1.5, -0.5, -2.0]
    gains = [A1 * 10 ** (drop / 20) for drop in drops_db]
    assert fit.compression_point(levels, gains, A1) == pytest.approx(-21.0, abs=1e-9)
    assert fit.compression_point(levels[::-1], gains[::-1], A1) == pytest.approx(-21.0, abs=1e-9)


@pytest.mark.parametrize("drops_db,message", [([0.0, -0.5, -0.9], "never falls"),
                                              ([-1.2, -1.5, -2.0], "already 1 dB down"),
                                              ([0.0, math.nan, -2.0], "not finite")])
def test_compression_refuses_a_sweep_without_one_crossing(drops_db, message):
    gains = [A1 * 10 ** (drop / 20) for drop in drops_db]
    with pytest.raises(fit.LinearityError, match=message):
        fit.compression_point([-20.0, -18.0, -16.0], gains, A1)


def test_staircase_stays_ten_db_under_compression():
    assert fit.staircase_levels(-15.0) == [-40.0, -38.0, -36.0, -34.0, -32.0, -30.0]
    lowered = fit.staircase_levels(-22.3)
    assert lowered[0] == -40.0 and lowered[-1] == -32.5 and len(lowered) == 6
    with pytest.raises(fit.LinearityError, match="less than"):
        fit.staircase_levels(-25.0)
    with pytest.raises(fit.LinearityError):
        fit.staircase_levels(math.nan)


def test_s21_error_in_both_orders():
    assert fit.s21_error_db(15.3, 15.0) == pytest.approx(0.3, abs=1e-12)
    assert fit.s21_error_db(15.0, 15.3) == pytest.approx(0.3, abs=1e-12)
    with pytest.raises(fit.LinearityError):
        fit.s21_error_db(math.nan, 15.0)


# Reading the decks' output

def test_printed_figure():
    assert linearity.printed("s21_sp_db = 1.5301e+01\n", "s21_sp_db", "run") == pytest.approx(15.301)


@pytest.mark.parametrize("output", ["", "s21_sp_db = 1\ns21_sp_db = 2\n", "s21_sp_db = x\n",
                                    "s21_sp_db = nan\n"])
def test_printed_figure_refuses_garbled_output(output):
    with pytest.raises(linearity.BenchError):
        linearity.printed(output, "s21_sp_db", "run")


def test_conditions_of_a_run():
    run = SimpleNamespace(vdd=1.7, temp=-40.0)
    linearity.check_conditions("meas_vdd = 1.7\nmeas_temp = -40\n", run, "run")
    with pytest.raises(linearity.TesterError, match="not 1.7 V"):
        linearity.check_conditions("meas_vdd = 1.8\nmeas_temp = -40\n", run, "run")
    with pytest.raises(linearity.TesterError, match="not 1.7 V"):
        linearity.check_conditions("meas_vdd = 1.7\nmeas_temp = 27\n", run, "run")


def test_trim_result_of_a_run():
    assert linearity.trim_code("trim_code = 6\ntrim_rejected = 0\n", "run") == 6
    with pytest.raises(linearity.BenchError, match="rejected"):
        linearity.trim_code("trim_code = 15\ntrim_rejected = 1\n", "run")
    for garbled in ("trim_code = 16\ntrim_rejected = 0\n", "trim_code = 6\n", "trim_code = x\ntrim_rejected = 0\n"):
        with pytest.raises(linearity.TesterError):
            linearity.trim_code(garbled, "run")


# Load codes in the decks

def control_block(deck, name):
    """The alterparam lines ahead of the sp run that prints name."""
    lines = deck.splitlines()
    end = lines.index(f"print {name}")
    start = end
    while not lines[start - 1].startswith(("print ", ".control")):
        start -= 1
    return [line for line in lines[start:end] if line.startswith("alterparam")]


def deck_run(iref_scale):
    return SimpleNamespace(header=Path("/corner/header.spice"), netlist=Path("/corner/netlist.spice"), vdd=1.8,
                           iref_scale=iref_scale)


@pytest.mark.parametrize("iref_scale", [1.0, 1.2])
def test_extracted_macro_reads_the_load_codes_at_the_held_code(iref_scale):
    deck = linearity.sp_deck(deck_run(iref_scale))
    for load in (0, 15, 31):
        print(f"load code {load} at iref {iref_scale}")
        assert control_block(deck, f"load_{load}_sp_db") == [
            "alterparam code=$&trim_best", f"alterparam iref_scale={iref_scale!r}", f"alterparam load_code={load}"]
    assert deck.count("load_code=") == 3


def test_schematic_reads_the_load_codes_at_the_trim_code(tmp_path):
    deck = linearity.model_deck(deck_run(1.0), tmp_path / "cells.spice", 9)
    for load in (0, 31):
        assert control_block(deck, f"load_{load}_db") == ["alterparam code=9", f"alterparam load_code={load}"]
    assert deck.count("load_code=") == 2
    # The tone at the default load code comes before any alterparam
    assert deck.index("print tone_db") < deck.index("alterparam")

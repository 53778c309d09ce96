# Model parameter tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_fit  # noqa: E402
from benches.model_fit import ModelFitError  # noqa: E402


# Bias

def test_untrimmed_k_of_exact_ratios():
    currents = {0: 1.02 * 4e-3 * 0.80, 15: 1.02 * 4e-3 * 1.28}
    assert model_fit.untrimmed_k(currents) == pytest.approx(1.02, rel=1e-12)


def test_untrimmed_k_follows_the_reference():
    # At 1.2 of the reference the same currents mean a k of 1.02 / 1.2
    currents = {0: 1.02 * 4e-3 * 0.80, 15: 1.02 * 4e-3 * 1.28}
    assert model_fit.untrimmed_k(currents, 1.2) == pytest.approx(0.85, rel=1e-12)


def test_untrimmed_k_in_both_orders():
    forward = model_fit.untrimmed_k({0: 3.2e-3, 15: 5.2e-3})
    backward = model_fit.untrimmed_k({15: 5.2e-3, 0: 3.2e-3})
    assert forward == pytest.approx(backward, rel=1e-12)
    assert 1.0 < forward < 1.02


@pytest.mark.parametrize("currents, scale, message", [
    ({0: 3.2e-3}, 1.0, "two codes"),
    ({0: 3.2e-3, 16: 5e-3}, 1.0, "code 16"),
    ({0: 3.2e-3, 15: -5e-3}, 1.0, "positive"),
    ({0: 3.2e-3, 15: "5.1m"}, 1.0, "not a number"),
    ({0: 3.2e-3, 15: 5.1e-3}, 0.0, "positive"),
])
def test_untrimmed_k_rejects(currents, scale, message):
    with pytest.raises(ModelFitError, match=message):
        model_fit.untrimmed_k(currents, scale)


def test_gain_exponent_known_answers():
    # A gain proportional to the current rises 6.02 dB for a doubled current, a square root 3.01 dB
    assert model_fit.gain_exponent(2e-3, 10.0, 4e-3, 10.0 + 20 * math.log10(2)) == pytest.approx(1.0, rel=1e-12)
    assert model_fit.gain_exponent(2e-3, 10.0, 4e-3, 10.0 + 10 * math.log10(2)) == pytest.approx(0.5, rel=1e-12)


def test_gain_exponent_sign():
    assert model_fit.gain_exponent(3.2e-3, 15.0, 5.1e-3, 14.0) < 0


@pytest.mark.parametrize("arguments, message", [
    ((5.1e-3, 15.0, 3.2e-3, 16.0), "rising order"),
    ((3.2e-3, 15.0, 3.2e-3, 16.0), "rising order"),
    ((0.0, 15.0, 3.2e-3, 16.0), "positive"),
    ((3.2e-3, math.nan, 5.1e-3, 16.0), "not finite"),
])
def test_gain_exponent_rejects(arguments, message):
    with pytest.raises(ModelFitError, match=message):
        model_fit.gain_exponent(*arguments)


# Follower clip

def test_mixer_impedance():
    # 50 ohm in parallel with 0.3 pF at 2.44 GHz, omega R C = 0.230
    assert model_fit.mixer_ohms() == pytest.approx(48.72, abs=0.01)
    assert model_fit.mixer_ohms(1.0) == pytest.approx(50.0, rel=1e-9)


def test_clip_voltage():
    assert model_fit.clip_voltage(7.5e-3) == pytest.approx(0.3654, abs=1e-4)
    assert model_fit.clip_voltage(15e-3) == pytest.approx(2 * model_fit.clip_voltage(7.5e-3), rel=1e-12)


@pytest.mark.parametrize("current", [0.0, -7e-3, math.inf, None])
def test_clip_voltage_rejects(current):
    with pytest.raises(ModelFitError):
        model_fit.clip_voltage(current)


# Tuned load

@pytest.mark.parametrize("centre, quality", [(2.44e9, 2.0), (2.3e9, 3.5), (2.6e9, 1.2)])
def test_band_fit_recovers_a_resonator(centre, quality):
    tone = 15.0 + model_fit.resonator_db(2.44e9, centre, quality)
    low = 15.0 + model_fit.resonator_db(2.0e9, centre, quality)
    high = 15.0 + model_fit.resonator_db(3.0e9, centre, quality)
    fitted = model_fit.band_fit(low, tone, high)
    assert fitted[0] == pytest.approx(centre, rel=1e-6)
    assert fitted[1] == pytest.approx(quality, rel=1e-6)


def test_band_fit_moves_the_centre_towards_the_higher_edge():
    below = model_fit.band_fit(12.0, 15.0, 13.0)
    above = model_fit.band_fit(13.0, 15.0, 12.0)
    assert below[0] > 2.44e9 > above[0]


@pytest.mark.parametrize("low, tone, high, message", [
    (15.5, 15.0, 13.0, "not inside a band"),
    (13.0, 15.0, 15.0, "not inside a band"),
    (14.999, 15.0, 0.0, "misses"),
    (math.nan, 15.0, 13.0, "not finite"),
    ("x", 15.0, 13.0, "not a number"),
])
def test_band_fit_rejects(low, tone, high, message):
    with pytest.raises(ModelFitError, match=message):
        model_fit.band_fit(low, tone, high)


# Load trim

def law_readings(step, default_db=15.3, codes=(0, 15, 31)):
    return {code: default_db + model_fit.load_db(code, step) for code in codes}


def test_load_db_known_answers():
    # 0.0165 of the code-0 conductance a unit: 1.2475 against 1 at code 0 and 1.5115 at code 31
    assert model_fit.load_db(15, 0.0165) == 0.0
    assert model_fit.load_db(0, 0.0165) == pytest.approx(1.9208, abs=1e-4)
    assert model_fit.load_db(31, 0.0165) == pytest.approx(-1.6674, abs=1e-4)


@pytest.mark.parametrize("step", [0.0165, 0.033, 0.005])
def test_load_step_recovers_the_law(step):
    fitted, miss = model_fit.load_step(law_readings(step))
    print(f"step {step}: fitted {fitted:.6g}, miss {miss:.2e} dB")
    assert fitted == pytest.approx(step, rel=1e-6)
    assert miss < 1e-6


def test_load_step_in_both_orders():
    readings = {0: 16.80, 15: 15.30, 31: 13.35}
    forward = model_fit.load_step(readings)
    backward = model_fit.load_step(dict(reversed(readings.items())))
    assert forward == pytest.approx(backward, rel=1e-9)


def test_load_step_of_two_readings_meets_them():
    fitted, miss = model_fit.load_step(law_readings(0.02, codes=(15, 31)))
    assert fitted == pytest.approx(0.02, rel=1e-6)
    assert miss < 1e-6


def test_load_step_of_the_extracted_macro():
    # S21 of the extracted macro at tt with ideal-wired units: the law meets it within 0.02 dB
    fitted, miss = model_fit.load_step({0: 17.19, 15: 15.36, 31: 13.74})
    print(f"tt: step {fitted:.5f}, miss {miss:.3f} dB")
    assert fitted == pytest.approx(0.01571, abs=1e-4)
    assert miss < 0.02


def test_load_step_splits_an_uneven_miss():
    # A flatter top end pulls the step down, and the miss is shared between the two ends
    fitted, miss = model_fit.load_step({0: 17.19, 15: 15.36, 31: 13.90})
    exact, _ = model_fit.load_step({0: 17.19, 15: 15.36})
    assert fitted < exact
    assert 0.0 < miss < 0.1


@pytest.mark.parametrize("readings, message", [
    ({0: 14.0, 15: 15.3, 31: 16.0}, "does not fall"),
    ({0: 16.8, 15: 15.3, 31: 15.3}, "does not fall"),
    ({0: 16.8, 15: 15.3, 31: 15.5}, "does not fall"),
    ({0: 16.8, 31: 13.3}, "load code 15"),
    ({15: 15.3}, "another code"),
    ({0: 16.8, 15: 15.3, 32: 13.3}, "load code 32"),
    ({15: 35.3, 31: 13.3}, "more than any load step"),
    ({0: math.nan, 15: 15.3, 31: 13.3}, "not finite"),
    ({0: "16.8 dB", 15: 15.3, 31: 13.3}, "not a number"),
])
def test_load_step_rejects(readings, message):
    with pytest.raises(ModelFitError, match=message):
        model_fit.load_step(readings)


def test_load_readings_from_the_schematic():
    schematic = {"load_0_db": 16.8, "tone_db": 15.3, "load_31_db": 13.3, "code_0_db": 14.5}
    assert model_fit.load_readings(schematic) == {0: 16.8, 15: 15.3, 31: 13.3}


@pytest.mark.parametrize("schematic, message", [
    ({"tone_db": 15.3, "load_31_db": 13.3}, "no load_0_db"),
    ({"load_0_db": 16.8, "load_31_db": 13.3}, "no tone_db"),
    ({"load_0_db": 16.8, "tone_db": 15.3, "load_31_db": None}, "not a number"),
])
def test_load_readings_reject(schematic, message):
    with pytest.raises(ModelFitError, match=message):
        model_fit.load_readings(schematic)


# Enable

def test_enable_fit_known_answer():
    delay, tau = 400e-9, 33e-9
    half = delay + tau * math.log(2)
    settle = delay + tau * math.log(50)
    fitted = model_fit.enable_fit(half, settle)
    assert fitted[0] == pytest.approx(delay, rel=1e-12)
    assert fitted[1] == pytest.approx(tau, rel=1e-12)


@pytest.mark.parametrize("half, settle, message", [
    (530e-9, 425e-9, "before its 50%"),
    (425e-9, 425e-9, "before its 50%"),
    (20e-9, 900e-9, "negative delay"),
    (0.0, 530e-9, "positive"),
])
def test_enable_fit_rejects(half, settle, message):
    with pytest.raises(ModelFitError, match=message):
        model_fit.enable_fit(half, settle)


# Checks against the transistors

def test_worst_difference_in_both_orders():
    names = ("first", "second")
    model = {"first": 15.0, "second": 14.0}
    assert model_fit.worst_difference(model, {"first": 15.2, "second": 14.6}, names) == \
        pytest.approx((0.6, "second"))
    assert model_fit.worst_difference(model, {"first": 15.6, "second": 14.2}, names) == \
        pytest.approx((0.6, "first"))


def test_worst_difference_of_the_load_codes_in_both_orders():
    model = {"load_0_s21_db": 16.70, "load_15_s21_db": 15.13, "load_31_s21_db": 13.11}
    first = {"load_0_s21_db": 16.20, "load_15_s21_db": 15.23, "load_31_s21_db": 13.21}
    last = {"load_0_s21_db": 16.80, "load_15_s21_db": 15.03, "load_31_s21_db": 13.61}
    assert model_fit.worst_difference(model, first, model_fit.LOAD_CASES) == pytest.approx((0.5, "load_0_s21_db"))
    assert model_fit.worst_difference(model, last, model_fit.LOAD_CASES) == pytest.approx((0.5, "load_31_s21_db"))
    missing = {name: first[name] for name in ("load_0_s21_db", "load_31_s21_db")}
    with pytest.raises(ModelFitError, match="load_15_s21_db is missing from the transistor"):
        model_fit.worst_difference(model, missing, model_fit.LOAD_CASES)


def test_worst_difference_counts_either_sign():
    assert model_fit.worst_difference({"case": 14.0}, {"case": 14.7}, ("case",))[0] == pytest.approx(0.7)
    assert model_fit.worst_difference({"case": 14.7}, {"case": 14.0}, ("case",))[0] == pytest.approx(0.7)


@pytest.mark.parametrize("model, transistor, message", [
    ({"case": 15.0}, {}, "missing from the transistor"),
    ({}, {"case": 15.0}, "missing from the model"),
    ({"case": "15 dB"}, {"case": 15.0}, "not a number"),
])
def test_worst_difference_rejects(model, transistor, message):
    with pytest.raises(ModelFitError, match=message):
        model_fit.worst_difference(model, transistor, ("case",))


def test_relative_error():
    assert model_fit.relative_error(550.0, 500.0) == pytest.approx(0.1)
    assert model_fit.relative_error(450.0, 500.0) == pytest.approx(0.1)
    with pytest.raises(ModelFitError):
        model_fit.relative_error(450.0, 0.0)


# Parameters referred to rfin

def schematic_readings():
    return {"current": 3.98e-3, "sink_current": 7.5e-3, "iref_scale": 1.0,
                "code_0_current": 1.01 * 4e-3 * 0.80, "code_0_db": 14.5,
                "code_15_current": 1.01 * 4e-3 * 1.28, "code_15_db": 16.0,
                "band_low_db": 15.0 + model_fit.resonator_db(2.0e9, 2.44e9, 2.0),
                "tone_db": 15.0,
                "band_high_db": 15.0 + model_fit.resonator_db(3.0e9, 2.44e9, 2.0),
                "half_ns": 400 + 33 * math.log(2), "settle_ns": 400 + 33 * math.log(50),
                "load_0_db": 15.0 + model_fit.load_db(0, 0.02), "load_31_db": 15.0 + model_fit.load_db(31, 0.02)}


def test_parameters_refer_the_fit_to_rfin():
    parameters = model_fit.parameters({"a1": 2.85, "a3": -22.0}, schematic_readings())
    assert parameters["gain_ref"] == pytest.approx(5.70)
    assert parameters["a3"] == pytest.approx(-176.0)
    assert parameters["k_untrimmed"] == pytest.approx(1.01)
    assert parameters["gain_exponent"] == pytest.approx(1.5 / 20 * math.log(10) / math.log(1.6))
    assert parameters["clip_v"] == pytest.approx(0.3654, abs=1e-4)
    assert parameters["band_hz"] == pytest.approx(2.44e9, rel=1e-6)
    assert parameters["band_q"] == pytest.approx(2.0, rel=1e-6)
    assert parameters["enable_delay"] == pytest.approx(400e-9)
    assert parameters["enable_tau"] == pytest.approx(33e-9)
    assert parameters["load_step"] == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("name, value, message", [("load_31_db", None, "not a number"),
                                                  ("load_0_db", 14.0, "does not fall")])
def test_parameters_reject_load_readings(name, value, message):
    readings = schematic_readings()
    readings[name] = value
    with pytest.raises(ModelFitError, match=message):
        model_fit.parameters({"a1": 2.85, "a3": -22.0}, readings)


def test_parameters_need_load_readings():
    readings = schematic_readings()
    del readings["load_31_db"]
    with pytest.raises(ModelFitError, match="no load_31_db"):
        model_fit.parameters({"a1": 2.85, "a3": -22.0}, readings)

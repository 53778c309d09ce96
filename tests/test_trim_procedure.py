# Trim procedure

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import procedure  # noqa: E402
from trim.procedure import GarbledReadings, OpenPin, OutsideWindow, RejectedPart, SaturatedSearch, choose_code  # noqa: E402

mA = 1e-3


def dac(code0, step_fraction=0.04):
    return [code0 * (1 + step_fraction * code) for code in range(16)]


def with_readings(changes, base=None):
    readings = list(base or dac(3.2 * mA))
    for code, value in changes.items():
        readings[code] = value
    return readings


def stuck_low(readings, bit):
    return [readings[code & ~(1 << bit)] for code in range(16)]


def report(name, readings, outcome):
    shown = " ".join(f"{value / mA:.3f}" if isinstance(value, float) else repr(value) for value in readings)
    print(f"{name}: [{shown}] mA -> {outcome}")


# Known answers

def test_nominal_table_picks_code_6():
    # 3.2 mA at code 0 and 0.128 mA a step: code 6 gives 3.968 mA, code 7 4.096 mA
    readings = dac(3.2 * mA)
    code = choose_code(readings)
    report("nominal", readings, code)
    assert code == 6


@pytest.mark.parametrize("code0, expected", [(2.5 * mA, 15), (2.8 * mA, 11), (3.2 * mA, 6), (3.5 * mA, 4), (4.0 * mA, 0)])
def test_table_of_known_codes(code0, expected):
    readings = dac(code0)
    code = choose_code(readings)
    report(f"code 0 at {code0 / mA:.2f} mA", readings, code)
    assert code == expected


def test_numpy_readings_are_accepted():
    readings = numpy.array(dac(3.2 * mA))
    assert choose_code(readings) == 6


# Nearest above and below the target

def test_nearest_above_target():
    readings = with_readings({8: 3.95 * mA, 9: 4.02 * mA})
    code = choose_code(readings)
    report("above", readings, code)
    assert code == 9


def test_nearest_below_target():
    readings = with_readings({8: 3.99 * mA, 9: 4.07 * mA})
    code = choose_code(readings)
    report("below", readings, code)
    assert code == 8


def test_nearest_above_target_on_falling_table():
    readings = list(reversed(with_readings({8: 3.95 * mA, 9: 4.02 * mA})))
    code = choose_code(readings)
    report("above, falling", readings, code)
    assert code == 6


def test_nearest_below_target_on_falling_table():
    readings = list(reversed(with_readings({8: 3.99 * mA, 9: 4.07 * mA})))
    code = choose_code(readings)
    report("below, falling", readings, code)
    assert code == 7


def test_distance_not_signed_difference():
    # A signed difference would pick an end code
    readings = with_readings({5: 3.97 * mA, 12: 4.5 * mA})
    assert choose_code(readings) == 5


# Ties

def test_tie_goes_to_lower_code():
    readings = with_readings({5: 3.95 * mA, 6: 4.05 * mA})
    code = choose_code(readings)
    report("tie", readings, code)
    assert code == 5


def test_tie_goes_to_lower_code_on_falling_table():
    # 0.1 mA steps downwards: code 10 gives 4.05 mA and code 11 3.95 mA
    readings = [(5.05 - 0.1 * code) * mA for code in range(16)]
    code = choose_code(readings)
    report("tie, falling", readings, code)
    assert code == 10


def test_near_tie_is_still_decided():
    readings = with_readings({5: 3.95 * mA, 6: 4.0499 * mA})
    assert choose_code(readings) == 6


# Open pin

def test_flat_readings_are_an_open_pin():
    readings = [3.2 * mA] * 16
    with pytest.raises(OpenPin, match="open pin") as caught:
        choose_code(readings)
    report("flat", readings, caught.value)
    assert caught.value.code == 0


def test_readings_within_a_fraction_of_a_step_are_an_open_pin():
    readings = [3.9 * mA + 1e-6 * (code % 3) for code in range(16)]
    with pytest.raises(OpenPin, match="quarter step"):
        choose_code(readings)


def test_zero_readings_are_an_open_pin():
    readings = [0.0] * 8 + [-1e-13] * 4 + [2e-9] * 4
    with pytest.raises(OpenPin, match="below 40 uA") as caught:
        choose_code(readings)
    report("zero", readings, caught.value)


def test_one_working_bit_is_not_an_open_pin():
    # Only trim3 acts: the readings still move with the code, and code 8 at 4.224 mA is outside the window
    readings = [3.2 * mA * (1 + 0.32 * (code >= 8)) for code in range(16)]
    with pytest.raises(OutsideWindow, match="code 8 gives 4.224 mA, above") as caught:
        choose_code(readings)
    assert caught.value.code == 8
    assert not isinstance(caught.value, (OpenPin, SaturatedSearch))


def test_open_pin_is_a_rejection():
    with pytest.raises(RejectedPart):
        choose_code([3.2 * mA] * 16)


# Saturated search

def test_too_low_even_at_code_15():
    readings = dac(2.3 * mA)
    with pytest.raises(SaturatedSearch, match="code 15 .* below") as caught:
        choose_code(readings)
    report("too low", readings, caught.value)
    assert caught.value.code == 15
    assert "3.68 mA" in str(caught.value)


def test_too_high_even_at_code_0():
    readings = dac(4.3 * mA)
    with pytest.raises(SaturatedSearch, match="code 0 .* above") as caught:
        choose_code(readings)
    report("too high", readings, caught.value)
    assert caught.value.code == 0


def test_saturated_but_inside_at_code_15_is_accepted():
    # Code 15 gives 3.92 mA, inside 3.84 to 4.16 mA
    readings = dac(2.45 * mA)
    assert math.isclose(readings[15], 3.92 * mA)
    assert choose_code(readings) == 15


def test_saturated_but_inside_at_code_0_is_accepted():
    readings = dac(4.15 * mA)
    assert choose_code(readings) == 0


def test_window_edges_are_inside():
    low = with_readings({15: procedure.WINDOW[0]}, dac(2.0 * mA))
    high = with_readings({0: procedure.WINDOW[1]}, dac(4.5 * mA))
    assert choose_code(low) == 15
    assert choose_code(high) == 0


@pytest.mark.parametrize("falling", [False, True])
def test_inner_code_outside_window_is_rejected(falling):
    # Steps of 0.5 mA leave code 4 at 3.8 mA, the nearest, and the window holds at every code
    readings = [(1.8 + 0.5 * code) * mA for code in range(16)]
    if falling:
        readings.reverse()
    with pytest.raises(OutsideWindow, match="code 1?[14] gives 3.8 mA, below") as caught:
        choose_code(readings)
    report("steps of 0.5 mA", readings, caught.value)
    assert caught.value.code == (11 if falling else 4)
    assert not isinstance(caught.value, SaturatedSearch)


def test_inner_code_above_window_is_rejected():
    # Code 5 at 4.2 mA is nearer than code 4 at 3.7 mA
    readings = [(1.7 + 0.5 * code) * mA for code in range(16)]
    with pytest.raises(OutsideWindow, match="code 5 gives 4.2 mA, above") as caught:
        choose_code(readings)
    assert caught.value.code == 5


def test_inner_codes_at_window_edges_are_accepted():
    low = with_readings({7: procedure.WINDOW[0]}, [3.0 * mA] * 7 + [0.0] * 9)
    high = with_readings({7: procedure.WINDOW[1]}, [5.0 * mA] * 7 + [6.0 * mA] * 9)
    assert choose_code(low) == 7
    assert choose_code(high) == 7


# Trim line stuck low

@pytest.mark.parametrize("bit, code, current", [(3, 7, 3.300), (2, 11, 3.712)])
def test_stuck_trim_line_is_rejected(bit, code, current):
    # With trim3 low, codes 8 to 15 repeat codes 0 to 7, so code 7 is the nearest, 17% under 4 mA
    readings = stuck_low(dac(2.578 * mA), bit)
    assert readings[code] == pytest.approx(current * mA, abs=1e-6)
    with pytest.raises(OutsideWindow, match=f"code {code} gives {current:.4g} mA, below") as caught:
        choose_code(readings)
    report(f"trim{bit} stuck low", readings, caught.value)
    assert caught.value.code == code
    assert not isinstance(caught.value, SaturatedSearch)


# Garbled or missing readings

@pytest.mark.parametrize("readings, message", [
    (dac(3.2 * mA)[:15], "expected 16 readings .* got 15"),
    (dac(3.2 * mA) + [5e-3], "expected 16 readings .* got 17"),
    ([], "expected 16 readings .* got 0"),
    (None, "no readings"),
    ("3.2e-3", "not text"),
    (3.2e-3, "sequence of 16 currents"),
    (with_readings({4: None}), "code 4 is missing"),
    (with_readings({7: float("nan")}), "code 7 is NaN"),
    (with_readings({3: float("inf")}), "code 3 is infinite"),
    (with_readings({9: "3.9e-3"}), "code 9 is not a number"),
    (with_readings({2: True}), "code 2 is not a number"),
    (with_readings({11: -4.0 * mA}), "code 11 is negative"),
    ([-value for value in dac(3.2 * mA)], "code 0 is negative"),
    ([value * 1e3 for value in dac(3.2 * mA)], "not a core current in amperes"),
])
def test_garbled_readings_fail_clearly(readings, message):
    with pytest.raises(GarbledReadings, match=message) as caught:
        choose_code(readings)
    print(f"garbled input -> {caught.value}")
    assert not isinstance(caught.value, RejectedPart)


def test_garbled_is_a_value_error():
    with pytest.raises(ValueError):
        choose_code([None] * 16)


def test_constants_match_the_rule():
    assert procedure.CODES == 16
    assert procedure.TARGET == 4e-3
    assert procedure.WINDOW == (3.84e-3, 4.16e-3)

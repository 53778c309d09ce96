# LNA core current trim

import math
import numbers

CODES = 16
TARGET = 4e-3
WINDOW = (3.84e-3, 4.16e-3)

# Nominal DAC step, as a fraction of the code-0 current
STEP_FRACTION = 0.04

# An open pin leaves the readings closer together than this part of one step
OPEN_SPAN_STEPS = 0.25

# Below this every reading counts as no current at all
DEAD_CURRENT = 40e-6

# Solver noise on a part that draws nothing can read slightly negative, so
# readings down to -1 nA count as zero and only larger ones as garbled.
LEAKAGE = 1e-9

# Distances to the target within 1 pA are a tie, so float rounding of two
# readings placed symmetrically about 4 mA cannot hand the tie to the upper code.
TIE = 1e-12

# Anything above this is not a core current in amperes (for example a reading in mA)
CEILING = 0.1


class TrimError(Exception):
    pass


class GarbledReadings(TrimError, ValueError):
    pass


class RejectedPart(TrimError):
    def __init__(self, reason, code):
        super().__init__(reason)
        self.reason = reason
        self.code = code


class OpenPin(RejectedPart):
    pass


class OutsideWindow(RejectedPart):
    pass


class SaturatedSearch(OutsideWindow):
    pass


def check_readings(readings):
    if readings is None:
        raise GarbledReadings("no readings were given")
    if isinstance(readings, (str, bytes)):
        raise GarbledReadings(f"readings must be a sequence of {CODES} currents, not text")
    try:
        values = list(readings)
    except TypeError:
        raise GarbledReadings(f"readings must be a sequence of {CODES} currents, got {type(readings).__name__}") from None
    if len(values) != CODES:
        raise GarbledReadings(f"expected {CODES} readings (codes 0 to {CODES - 1}), got {len(values)}")

    checked = []
    for code, value in enumerate(values):
        if value is None:
            raise GarbledReadings(f"the reading at code {code} is missing (None)")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise GarbledReadings(f"the reading at code {code} is not a number: {value!r}")
        value = float(value)
        if math.isnan(value):
            raise GarbledReadings(f"the reading at code {code} is NaN")
        if math.isinf(value):
            raise GarbledReadings(f"the reading at code {code} is infinite")
        if value < -LEAKAGE:
            raise GarbledReadings(f"the reading at code {code} is negative ({value:.4g} A), "
                                  "so the core current is read with the wrong sign")
        if value > CEILING:
            raise GarbledReadings(f"the reading at code {code} is {value:.4g} A, "
                                  "above 100 mA, so it is not a core current in amperes")
        checked.append(max(value, 0.0))
    return checked


def nearest_code(readings):
    best = 0
    best_distance = abs(readings[0] - TARGET)
    for code in range(1, CODES):
        distance = abs(readings[code] - TARGET)
        if distance < best_distance - TIE:
            best, best_distance = code, distance
    return best


def choose_code(readings):
    """Return the trim code for the readings of codes 0 to 15, in amperes.

    Raises GarbledReadings for unusable input, OpenPin when the current does
    not move with the code, and OutsideWindow when the current at the chosen
    code is outside the window, as SaturatedSearch at an end code. A rejection
    carries the code the search ended on.
    """
    values = check_readings(readings)
    code = nearest_code(values)

    # Reject a dead part
    if max(values) < DEAD_CURRENT:
        raise OpenPin(f"open pin: every reading is below {DEAD_CURRENT * 1e6:.0f} uA "
                      f"(largest {max(values) * 1e6:.3g} uA)", code)

    # Reject readings that ignore the code
    span = max(values) - min(values)
    limit = OPEN_SPAN_STEPS * STEP_FRACTION * values[0]
    if span < limit:
        raise OpenPin(f"open pin: the readings span {span * 1e6:.3g} uA over codes 0 to {CODES - 1}, "
                      f"less than a quarter step ({limit * 1e6:.3g} uA)", code)

    # Reject a chosen code outside the window
    # An inner code lands there when a DAC step is missing or too large, as with a stuck trim line.
    low, high = WINDOW
    current = values[code]
    if not low <= current <= high:
        side = "below" if current < low else "above"
        window = f"{side} the window {low * 1e3:.2f} to {high * 1e3:.2f} mA"
        if code in (0, CODES - 1):
            raise SaturatedSearch(f"saturated search: end code {code} gives {current * 1e3:.4g} mA, {window}", code)
        raise OutsideWindow(f"outside the window: code {code} gives {current * 1e3:.4g} mA, {window}", code)
    return code

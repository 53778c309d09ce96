#!/usr/bin/env python3
# LNA two-port stability

import os
import sys
from dataclasses import dataclass

import numpy as np
import skrf

BAND_LOW_HZ = 0.1e9
BAND_HIGH_HZ = 10e9
MIN_POINTS = 10
REFERENCE_OHMS = 50.0

# Accept band edges written with seven significant digits (wrs2p uses %e)
EDGE_TOLERANCE = 1e-6

TOUCHSTONE_NAME = "lna.s2p"


class StabilityError(Exception):
    pass


@dataclass
class Stability:
    points: int
    k_min: float
    k_frequency: float
    delta_max: float
    delta_frequency: float


def ghz(frequency):
    return f"{frequency / 1e9:.4g} GHz"


def check_layout(text):
    option_lines = 0
    frequencies = []

    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue

        # Check the option line
        if body.startswith("#"):
            if frequencies:
                raise StabilityError(f"line {number} is an option line after the data")
            tokens = body[1:].lower().split()
            for kind in ("y", "z", "g", "h"):
                if kind in tokens:
                    raise StabilityError(f"line {number} declares {kind.upper()}-parameters, not S-parameters")
            option_lines += 1
            continue

        # Check one data row
        fields = body.split()
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise StabilityError(f"line {number} holds '{field}' where a number belongs") from None
        if len(fields) != 9:
            raise StabilityError(f"line {number} holds {len(fields)} numbers, a two-port row holds 9")
        frequency = float(fields[0])
        if frequencies and not frequency > frequencies[-1]:
            raise StabilityError(f"line {number} does not raise the frequency")
        frequencies.append(frequency)

    # Require the option line, because the Touchstone defaults (GHz, MA) would
    # silently misread a file that lost it.
    if option_lines != 1:
        raise StabilityError(f"holds {option_lines} option lines, expected exactly 1")
    if not frequencies:
        raise StabilityError("holds no data rows")
    return len(frequencies)


def read_network(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise StabilityError("file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StabilityError(f"cannot read the file ({error})") from None

    rows = check_layout(text)

    # Read through read_touchstone, because the Network constructor tries to
    # unpickle the file before it parses it as Touchstone.
    network = skrf.Network()
    try:
        network.read_touchstone(str(path))
    except Exception as error:
        raise StabilityError(f"scikit-rf cannot parse the file ({error})") from None

    # Cross-check what scikit-rf made of it
    if network.nports != 2:
        raise StabilityError(f"holds {network.nports} ports, expected 2")
    if len(network.f) != rows or network.noisy:
        raise StabilityError(f"scikit-rf read {len(network.f)} of {rows} rows as S-parameters")
    if not np.all(np.isfinite(network.f)):
        raise StabilityError("holds a frequency that is not finite")
    bad = ~np.all(np.isfinite(network.s.reshape(len(network.f), -1)), axis=1)
    if bad.any():
        raise StabilityError(f"holds a NaN or infinite value at {ghz(network.f[bad][0])}")
    if not np.allclose(network.z0, REFERENCE_OHMS):
        raise StabilityError(f"is referred to {network.z0[0, 0].real:g} ohm, expected {REFERENCE_OHMS:g} ohm")
    return network


def delta_magnitude(s):
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def evaluate(path):
    network = read_network(path)
    frequency = network.f

    # Check band coverage
    if frequency[0] > BAND_LOW_HZ * (1 + EDGE_TOLERANCE) or frequency[-1] < BAND_HIGH_HZ * (1 - EDGE_TOLERANCE):
        raise StabilityError(
            f"spans {ghz(frequency[0])} to {ghz(frequency[-1])}, "
            f"which does not cover {ghz(BAND_LOW_HZ)} to {ghz(BAND_HIGH_HZ)}"
        )
    inside = (frequency >= BAND_LOW_HZ * (1 - EDGE_TOLERANCE)) & (frequency <= BAND_HIGH_HZ * (1 + EDGE_TOLERANCE))
    if inside.sum() < MIN_POINTS:
        raise StabilityError(f"holds {inside.sum()} points inside the band, at least {MIN_POINTS} are needed")

    # Compute K and |Delta| over the band
    s = network.s[inside]
    band_frequency = frequency[inside]
    k = network.stability[inside]
    delta = delta_magnitude(s)
    undefined = ~np.isfinite(k)
    if undefined.any():
        raise StabilityError(f"has S12 S21 equal to zero at {ghz(band_frequency[undefined][0])}, so K is undefined")

    # Pick the worst points
    k_index = int(np.argmin(k))
    delta_index = int(np.argmax(delta))
    return Stability(
        points=int(inside.sum()),
        k_min=float(k[k_index]),
        k_frequency=float(band_frequency[k_index]),
        delta_max=float(delta[delta_index]),
        delta_frequency=float(band_frequency[delta_index]),
    )


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)

    # Find the Touchstone file
    if len(arguments) > 1:
        print("usage: stability.py [FILE.s2p]", file=sys.stderr)
        return 2
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], TOUCHSTONE_NAME)
    else:
        print("stability: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
        return 2

    print(f"stability: reading {path}", flush=True)
    try:
        result = evaluate(path)
    except StabilityError as error:
        print(f"stability: {path}: {error}", file=sys.stderr)
        return 1

    # Report the figures
    print(f"stability: {result.points} points from {ghz(BAND_LOW_HZ)} to {ghz(BAND_HIGH_HZ)}")
    print(f"worst K at {ghz(result.k_frequency)}")
    print(f"worst |Delta| at {ghz(result.delta_frequency)}")
    print(f"k_min = {result.k_min:.6g}")
    print(f"delta_max = {result.delta_max:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

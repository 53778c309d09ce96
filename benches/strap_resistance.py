#!/usr/bin/env python3
# Resistance of M1's g1 straps

import sys

import numpy as np

# M1 group centres in lna_core, um from the left edge
TAPS = [6.815, 13.675, 20.535, 27.395, 36.485, 43.345, 50.205, 57.065]

# Sheet resistance in ohm per square and cut resistance in ohm, from the Magic tech file
SHEET = {"metal4": 0.047, "metal5": 0.029}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# Drawn straps: layer, lower and upper width, joiner width and length (um), cuts a stack
LAYOUTS = {
    "met4 straps": {"layer": "metal4", "lower": 2.3, "upper": 2.36, "joiner": (2.3, 11.97),
                    "cuts": {"via1": 10, "via2": 8, "via3": 24}},
    "met5 straps": {"layer": "metal5", "lower": 1.6, "upper": 2.0, "joiner": (2.3, 11.85),
                    "cuts": {"via1": 8, "via2": 6, "via3": 6, "via4": 2}},
}


def stack_resistance(cuts):
    return sum(CUT[via] / count for via, count in cuts.items())


def average_drop(sheet, widths, joiner, stack, taps=TAPS):
    """Mean voltage drop to the taps, per ampere shared equally by every tap of both straps.

    The pin sits on the upper strap at the joiner, and the joiner feeds the lower strap
    at the same x.
    """
    joiner_width, joiner_length = joiner
    origin = joiner_width / 2.0
    index = {}
    edges = []

    def node(key):
        return index.setdefault(key, len(index))

    # Build each strap as segments between its taps
    for side, width in widths.items():
        xs = [origin] + sorted(taps)
        for a, b in zip(xs, xs[1:]):
            edges.append((node((side, a)), node((side, b)), sheet * (b - a) / width))
    edges.append((node(("lower", origin)), node(("upper", origin)), sheet * joiner_length / joiner_width))

    # Hang a via stack and an equal current on every tap
    loads = []
    for side in widths:
        for x in taps:
            load = node((side, "tap", x))
            edges.append((node((side, x)), load, stack))
            loads.append(load)

    # Solve the nodal equations with the pin as reference
    size = len(index)
    conductance = np.zeros((size, size))
    for a, b, resistance in edges:
        g = 1.0 / resistance
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    current = np.zeros(size)
    current[loads] = 1.0 / len(loads)
    pin = index[("upper", origin)]
    keep = [k for k in range(size) if k != pin]
    voltage = np.zeros(size)
    voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    return float(np.mean(voltage[loads]))


def main():
    fingers = 3200.0 / 12 / 64
    contacts = 152.0 / 128
    print(f"strap_resistance: fingers {fingers:.2f} ohm, poly contacts {contacts:.2f} ohm")
    for name, layout in LAYOUTS.items():
        stack = stack_resistance(layout["cuts"])
        straps = average_drop(SHEET[layout["layer"]], {"lower": layout["lower"], "upper": layout["upper"]},
                              layout["joiner"], stack)
        total = fingers + contacts + straps
        print(f"  {name}: stack {stack:.2f} ohm, straps {straps:.3f} ohm, gate resistance {total:.2f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())

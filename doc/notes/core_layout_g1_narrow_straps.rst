g1 straps narrowed to the gate contacts
=======================================

This is the first of three drawn attempts to bring g1's wiring capacitance within its
budget of 50 fF without raising M1's gate resistance above 5.7 ohm. The closing note is
core_layout_g1_wiring_budget.rst.

Symptom
-------

With the met4 straps 2.3 um wide over both gate ends, the flat extraction of lna_macro held
114.8 fF on g1. Each strap covered the vg1 bus, the edge of the rep_s bar and, at the top,
the tap between the rows, and the met3 pad at each M1 group reached 1.86 um from the row.

Cause
-----

The straps and pads were sized for resistance alone. Their width lies over nets that g1
does not need to cross.

Fix
---

The attempt narrowed both straps to 0.9 um over the gate contacts (0.10 to 1.00 um from
the row edge at the bottom, 0.10 to 1.00 um above it at the top) and cut the met3 pads and
the via3 bands to the contact band (0.14 to 0.60 um). The met2 g1 bus stayed.

.. list-table::
   :header-rows: 1

   * - Layout
     - g1 wiring (fF)
     - Straps and stacks (ohm)
     - M1 gate resistance (ohm)
   * - met4 straps, 2.3 um
     - 114.8
     - 0.34
     - 5.7
   * - met4 straps, 0.9 um
     - 94.6
     - 0.69
     - 6.0

By neighbour the narrow straps gave vss 27.6 fF, d1 23.8 fF, s1 15.5 fF, vg1 13.9 fF,
rep_s 9.8 fF and rep_d 2.7 fF. Both figures miss, because the met2 bus and its coupling
to the vg1 bus stay, and a 0.9 um met4 strap fed from one end is too resistive. The
attempt was not kept.

The capacitance is from ``make layout``, ``signoff extract signoff/lna_macro.toml
lna_macro`` and ``python3 benches/net_capacitance.py build/extracted/lna_macro.spice g1
--cell lna_macro`` on the drawn attempt. The resistance is the average drop to the 16 taps
computed as in benches/strap_resistance.py, with 0.9 um straps and 10 via1, 8 via2 and
8 via3 cuts a stack.

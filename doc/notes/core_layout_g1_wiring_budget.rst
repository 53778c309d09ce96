g1 wiring over its budget at 5.7 ohm
====================================

This is the third and closing note of the drawn attempts on g1's wiring capacitance. The
first two are core_layout_g1_narrow_straps.rst and core_layout_g1_met5_straps.rst. The
layout of this attempt is the one kept in layout/lna_core.tcl.

Symptom
-------

The plan's wiring budget for g1 is 50 fF. With the met4 straps that brought M1's gate
resistance to 5.7 ohm, the flat extraction of lna_macro held 114.8 fF on g1, and no drawn
layout at 5.7 ohm or less came within the budget. The best pair is 82.9 fF at 5.7 ohm.

Cause
-----

Most of the budget is spent before any strap is drawn. An extraction of one 8-finger M1
group alone, with its gate bars, strips and met3 bars, gives 1.65 fF from g1 to d1,
1.49 fF to s1 and 1.88 fF to the substrate, so the 8 groups hold 40 fF. Both gate ends
must be fed at low resistance, or each finger is contacted at one end in effect and M1's
gate resistance rises to 16.7 ohm. Two met5 straps of the minimum width (1.6 um) along the
row took 18.6 fF on their own in the second attempt, mostly fringe to the substrate. The
groups and the straps together exceed 50 fF before a single via stack is drawn. A narrower
strap must be met4, which doubles the resistance (first attempt).

Fix
---

The kept layout is the second attempt with three changes. The via stack at each M1 gate
bar is 2.78 um wide and centred on the group, not as wide as the group. Its met3 pad lies
0.25 to 0.63 um from the row edge, which moves it from 0.29 um to 0.40 um from the d1 bar
and the rep_s bar. The upper met5 strap is 2.0 um wide and starts 0.45 um above the row,
and the joiner is 2.3 um wide.

.. list-table::
   :header-rows: 1

   * - Neighbour
     - met4 straps (fF)
     - met5 straps, kept (fF)
   * - vss
     - 35.0
     - 29.7
   * - d1
     - 23.7
     - 19.6
   * - vg1
     - 17.9
     - 7.4
   * - s1
     - 15.9
     - 14.7
   * - rep_s
     - 13.8
     - 5.9
   * - rep_d
     - 6.1
     - 3.4
   * - vg2, s2 and d2
     - 2.3
     - 2.3
   * - Total
     - 114.8
     - 82.9

Each stack has 8 via1, 6 via2, 6 via3 and 2 via4 cuts (1.89 ohm). With the met5 straps
and the joiner, the average drop to the 16 taps is 0.33 ohm against 0.34 ohm for the met4
straps (``python3 benches/strap_resistance.py``), so M1's estimate in ip/lna.spice stays
5.7 ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - met4 straps
     - met5 straps, kept
   * - S21 at 2.44 GHz (s21_stretch)
     - tt
     - 15.14 dB
     - 15.35 dB
   * - NF, 2.40 to 2.48 GHz
     - tt
     - 2.85 dB
     - 2.78 dB
   * - S21 at 2.44 GHz (s21_stretch)
     - ss_hot
     - 16.23 dB
     - 16.44 dB
   * - NF, 2.40 to 2.48 GHz
     - ss_hot
     - 3.33 dB
     - 3.26 dB

The capacitances are from ``make layout``, ``signoff extract signoff/lna_macro.toml
lna_macro`` and ``python3 benches/net_capacitance.py build/extracted/lna_macro.spice g1
--cell lna_macro``. S21 and NF are from ``signoff sim signoff/lna.toml s_params --corner
CORNER -j 1`` and ``signoff sim signoff/lna.toml noise --corner CORNER -j 1`` after
``make layout wiring``, on the met4 straps of the parent commit and on this layout.

The budget of 50 fF cannot be met at 5.7 ohm with M1 drawn as 8 groups with both gate
ends contacted. It needs either fewer gate bars (larger groups) or a gate resistance above
5.7 ohm. Either one is a change of the plan and is left to the design review.

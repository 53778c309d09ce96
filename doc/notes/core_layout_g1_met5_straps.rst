g1 straps on met5 without the met2 bus
======================================

This is the second of three drawn attempts on g1's wiring capacitance (budget 50 fF at
no more than 5.7 ohm of gate resistance). The closing note is
core_layout_g1_wiring_budget.rst.

Symptom
-------

After the first attempt (core_layout_g1_narrow_straps.rst), g1 still held 94.6 fF, and
13.9 fF of it was to vg1, mostly along the two met2 buses that ran 0.4 um apart over the
whole row.

Cause
-----

The met2 g1 bus joined the groups only for the straps to join them again. Met4 is also
close to the met3 bars, and at 47 mohm per square a strap narrow enough to keep off them
is too resistive.

Fix
---

The attempt removed the met2 g1 bus and its join at the left edge. Each M1 gate bar rises
on its own via stack (met2, met3 and met4 pads as wide as the group, two via4 cuts) to a
met5 strap, 1.6 um wide at the bottom and 1.8 um at the top, and the straps meet on a met5
joiner at the left edge. Met5 is 29 mohm per square and lies further from the bars. The
lower strap starts 1.7 um above the macro's met5 vss strap over the bank, because met5
needs 1.6 um of spacing.

The extraction gave 89.9 fF: vss 30.9 fF, d1 22.5 fF, s1 15.6 fF, vg1 8.2 fF, rep_s 7.1 fF,
rep_d 3.4 fF and 2.3 fF to the rest. The straps, joiner and stacks give 0.32 ohm, so M1's
estimate stays 5.7 ohm. A second extraction of the core with the straps cut from the
stacks and labelled apart put 18.6 fF of the total on the straps and joiner alone (vss
9.7 fF) and about 19 fF on the met2 and met3 pads, whose edges lie 0.29 um from the d1
bar at the top and the rep_s bar at the bottom. The attempt led to the third one.

The capacitance is from ``make layout``, ``signoff extract signoff/lna_macro.toml
lna_macro`` and ``python3 benches/net_capacitance.py build/extracted/lna_macro.spice g1
--cell lna_macro`` on the drawn attempt.

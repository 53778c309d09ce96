g1 via stack without met3 enclosure
===================================

Symptom
-------

The first sign-off run of the met5 g1 straps failed DRC on lna_core and lna_macro.
KLayout reported m3.4 (met3 enclosure of via2, 0.065 um) and Magic met3.4 (met3 overlap
of via2 under 0.025 um) 192 times, along the via stacks of the M1 gate bars.

Cause
-----

Each stack's met3 pad was painted on the same band as its via2 and via3 (0.28 to 0.60 um
from the row edge), so met3 had no margin beyond the via2 cuts across the band.

Fix
---

The met3 pad reaches 0.03 um beyond the via band on both sides (0.25 to 0.63 um). It stays
0.40 um from the d1 and rep_s bars, and g1's extracted capacitance moved by less than
0.1 fF.

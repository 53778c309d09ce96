Unused gate pads below the met1 area
====================================

Symptom
-------

The KLayout deck reported 55 errors of m1.6 (min. m1 area : 0.083 um2), on every DAC
switch, on the vg1 hold-off and on the power-down devices.

Cause
-----

The generator contacts a gate at both ends. At L = 0.15 um each pad carries a met1
patch of 0.29 um by 0.23 um (0.067 um2), and only one pad of each device is joined to
a gate line.

Fix
---

The unused pad of every device shorter than 0.3 um gets a met1 patch of 0.23 um by
0.4 um.

Load resistor fault leaves the supply current unread
====================================================

Symptom
-------

With the load trim drawn, the planted fault that ties Rd0's upper head to vss was planted again on
the new layout script. In a copy with the patch, power_up at tt read the trim at 8.7 mA, code 0
and the part rejected, but its half-rise measure failed, so the row supply_current was not
measured and could not show the catch.

Cause
-----

Rd0 from d2 to vss conducts in power-down as well, because Ld holds d2 at the supply whatever pd
does. The core current of the power-up run then never starts near zero, and the half-rise point
that the bench reads does not exist.

Fix
---

The fault is aimed at the row pd_current, which reads the supply current with pd high at every
corner and fails at once on several milliamperes. The row supply_current still fails on the same
slip, but its bench cannot finish. The run above was `signoff sim signoff/lna.toml power_up --corner
tt` in a copy of commit 93084ff with the patch applied, and the release run on commit 717db83
caught the fault through pd_current.

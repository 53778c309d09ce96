Rx upper end left open
======================

Symptom
-------

The first layout match reported the upper end of Rx as a net of its own, and vdd
short of one resistor end.

Cause
-----

The met2 lane from a resistor end was drawn from just below the pad's via towards the
track. For the lower end that covers the via, but the upper end of Rx goes down to the
vdd track, so its lane stopped 0.05 um short of the via.

Fix
---

The lane starts beyond the via on the side away from the track, whichever way the
track lies.

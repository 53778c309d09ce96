Row 2 gate bar shorted vg2 to vss
=================================

Symptom
-------

The first extraction of the core stopped with "the ports vg2 and vss are shorted
(that net is the substrate's)".

Cause
-----

The met1 bars that join the gates of row 2 ran the whole length of the row, over the
dummies. The generator puts li, mcon and met1 on the gate pads of every group, the
dummies too, and the dummies' gates are vss.

Fix
---

The met1 bars of row 2 start and end at the active groups. A short met2 strap joins
them to the vg2 column at the left, over the dummy.

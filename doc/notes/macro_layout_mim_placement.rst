MIM arrays placed off their position
====================================

Symptom
-------

The first build of the macro had a bounding box from x = -84 um and y = -24 um. Every
MIM array sat about 27 um left of and below its place, while the resistors were right.

Cause
-----

The script generated each device once, deleted the instance and placed its definition
with ``getcell NAME child ll parent X Y``. For the generated cells this put the cell's
origin at X, Y and not its lower left corner. The resistors have their origin at their
lower left corner, so only the MIM arrays, whose origin is near their centre, moved.

Fix
---

Each device is generated in place and moved with ``select cell NAME`` and
``move to X Y``, which moves its bounding box to X, Y.

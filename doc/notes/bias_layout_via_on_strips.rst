Via1 on the generators' contact strips
======================================

Symptom
-------

Magic's full rules reported 1,256 errors of via.5a (Metal1 overlap of Via1 < 0.03 um in
one direction) on every via1 that joined a source or drain strip, a gate bar or a
gate line to met2.

Cause
-----

The generators draw met1 of 0.23 um over the source and drain contacts and on the gate
pads, and a via1 is at least 0.26 um wide. The strip runs well past the via along its
length, but only over the middle 0.23 um of the via's edge, so no edge is fully
covered.

Fix
---

Every via1 on a strip or line gets a met1 patch of the via's width that reaches 0.03 um
past the via along the strip (procs ``tie`` and ``drop``), and every via stack starts
from a met1 pad of 0.32 um.

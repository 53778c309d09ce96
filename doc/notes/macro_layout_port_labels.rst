Bias wiring 0.25 um off its tracks
==================================

Symptom
-------

The first macro build had 12 met3.2 errors (Magic) and 3 m3.2 errors (KLayout) where
the trim stubs meet lna_bias at its left edge, and met3.3d where the follower's return
stack faces the vdd hop.

Cause
-----

lna_bias labels its ports with rectangles as wide as their tracks, while lna_core and
lna_sf use points. ``findlabel`` sets the box to the whole rectangle, and the script took
its lower left corner, so every hop into lna_bias sat half a track below its track and
0.25 um from the next one. Separately, the follower's return stack is 6 um wide, and
met3 wider than 3 um needs 0.4 um of spacing, not 0.3 um.

Fix
---

The script takes the centre of the label's box, and the return stack ends 0.5 um below
the vdd hop.

vg2 run beside the sf_out bar
=============================

Symptom
-------

In the macro, the met3 run that takes vg2 from the bias lanes to the bypass lay 1.7 um
below Cout's sf_out bar (met4) for about 70 um, with no ground between them. The met2
from the core's vg2 port ran under the same bar 3.8 um away, and the bypass's vg2 plates
faced Cout's rfout strip across a 6 um gap. The extraction gave 1.06 fF from sf_out to
vg2 and 1.20 fF from rfout to vg2.

Cause
-----

vsf got a grounded met3 strip over it where it passes the follower's output, but vg2 was
drawn as a plain run in the free channel above lna_bias.

Fix
---

The vg2 run moves down to 108.5 um and a met4 vss strip covers it and the core's vg2 wire
from the core's edge to past the end of Cout. The strip is tied to the vss trunk with a
via4 array, turns up in the gap between Cout and the bypass and ends on the bypass's vss
bar. The vsf shield also reaches down over the vsf lane where it passes under the sf_out
bar. The extraction then gives 0.37 fF from sf_out to vg2 and 0.48 fF from rfout to vg2,
and S11 and S21 of macro_match at tt move by less than 0.01 dB.

Load trim vss bar left off the trunk
====================================

Symptom
-------

The first extraction of the macro with the load trim stopped with "port vss lacks 5
nfet_01v8 source/drain". The sources of the five inverter nfets and both dummy load units
were on one net of their own, at the left dummy.

Cause
-----

The met2 vss bar under the switch row reaches the vss trunk through a via stack from met2
to met5, drawn with the script's ``stack`` procedure over a box 1.0 um tall. The procedure
insets via4 by 0.2 um on each side, which left a via4 of 0.6 um. Magic's via4 is at least
1.18 um wide (via4.1 with its met4 enclosure), so no via4 cut was written and the stack
stopped at met4.

Fix
---

The stack box is 2.0 um tall, which gives a via4 of 1.6 um. The vss bar then joins the
trunk, and LVS matches. Any ``stack`` that ends on met5 needs a box of at least 1.58 um
in both directions.

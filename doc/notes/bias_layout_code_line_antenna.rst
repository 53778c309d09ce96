Antenna ratio of the trim code lines
====================================

Symptom
-------

Magic's antennacheck on the drawn lna_macro found three violations on metal3, at the
switch gates of trim0, trim1 and trim2 in the bias DAC, with effective ratios of 1561,
1013 and 560 against the kit's 400. The same three gates fail in lna_bias on its own
(1504, 992 and 552), because nearly all of the metal lies inside the block. DRC and LVS
passed, and the sign-off runs no antenna rules.

Cause
-----

Each code line enters lna_bias on a met3 bus at its left edge and runs along the switch
row to its last switch, 130 to 200 um in from the macro's channel lane. Nothing else
connects to it while met3 is etched. The bus charges the gates of one, two or four 1 by
0.15 um switches, so its sidewall area is hundreds of times the gate area. With the
limits lowered in a copy of the kit's technology file, so that every net is reported,
trim3 (eight switches) reads 296 in the macro and pd reads 311 on its channel track.

Fix
---

Each of trim0 to trim3 gets the kit's diode (sky130_fd_pr__diode_pw2nd_05v5, 0.45 by
0.45 um) between the line and vss, placed with the kit's generator in the free column
right of its last switch and joined to the bus by a via stack. The bus is drawn on by
1.35 um to reach it. The diodes are in the schematic too, so LVS matches. The code lines
are driven statically, so the junction capacitance of under 1 fF and the leakage of each
diode do not matter. trim3 gets a diode as well, so that every code line is drawn the same
way and the load-trim lines can follow. antennacheck then reports no violation in any cell
or in the macro. pd is within the limit at 311 and has no diode.

Magic warns once for each diode cell read back from GDS ("Could not determine device
boundary"). The extracted diode has the right terminals and sizes, and ``make antenna``
accepts that warning only from the kit's diode cells.

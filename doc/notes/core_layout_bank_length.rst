Source bank units fail Magic's P+ poly.1a
=========================================

Symptom
-------

``signoff run signoff/lna_core.toml --only drc,lvs,pex`` reports 18 errors of
Magic's rule P+ poly.1a (xhrpoly resistor width < 0.35 um), one in each unit of
the replica's source bank. The KLayout deck finds nothing there, and LVS matches.
A lone ``sky130_fd_pr__res_high_po_5p73`` from the kit's generator, at w = 5.73 um
and l = 0.5 um, gives the same error in Magic's full rules. At l = 0.505, 0.51,
0.52, 0.6 and 1.0 um it gives none.

Cause
-----

Magic reads a poly resistor from GDS as its body marker less 0.08 um of contact
surround at each head. A 0.5 um body leaves 0.34 um, under the 0.35 um minimum that
Magic checks on that region. Every unit of the bank is drawn at the circuit's
l = 0.5 um, so the error cannot be removed in the layout alone.

Fix
---

The units of the bank are now l = 0.51 um in both the circuit and the layout script,
and ``signoff run signoff/lna_core.toml`` passes DRC and LVS. The body of a unit has
0.56 ohm more resistance (the generator's 319.8 ohm per square, over 0.01 um by
5.73 um), about 0.6% of the unit.

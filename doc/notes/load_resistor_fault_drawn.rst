Load resistor fault in the drawn macro
======================================

Symptom
-------

Once Rd was drawn inside the macro, the planted fault that puts Rd from d2 to vss no
longer moved the supply current. With the slip in the schematic alone, the layout match
fails (in the layout, port vdd_core has one res_high_po end more and vss one less), and
the rows that simulate the extracted macro still see Rd across Ld.

Cause
-----

The fault was written when every row simulated the schematic. The extracted layout now
sets the circuit, so a fault must be in the layout to reach the simulation.

Fix
---

The patch makes the same slip in the macro's schematic and in its layout script, so the
match still passes, and the fault's build step removes and remakes the macro's GDS. At tt
the power_up bench then reads code 0, the part rejected and 17.1 mA of supply current,
against 12.7 mA without the fault.

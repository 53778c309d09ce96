Rd fault patch out of date
==========================

Symptom
-------

The release run of lna failed its fault check: the patch of load_resistor_on_vss did not apply to
layout/lna_macro.tcl.

Cause
-----

The patch removed the met4 strap from Rd's upper head to the old vdd_core decoupling bar, whose
lines moved when the damped decoupling replaced that array.

Fix
---

The patch is made again on the current script. It still takes Rd's upper head to the vss trunk on
met5 and removes the strap to the vdd_core bar, and the fault check catches it by the supply current.

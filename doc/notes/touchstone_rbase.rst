The wide S-parameter sweep lost its reference impedance
=======================================================

Symptom
-------

After the band sweep of benches/s_params.sp was also written as a Touchstone file, the first
release run of signoff/lna_core.toml gave no core_s11 at any corner. ngspice stopped with "No
Rbase vector given" at the wide sweep.

Cause
-----

wrs2p reads Rbase from the current plot. Each sp analysis makes a new plot, so the Rbase that
was set for the band file did not exist in the plot of the wide sweep once the second
`let Rbase = 50` had been taken out as a repeat.

Fix
---

Rbase is set in each plot before its wrs2p. `signoff sim signoff/lna.toml s_params --corner tt`
then printed the same figures as before the change, and the release runs passed.

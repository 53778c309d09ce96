Design decks without the kit's ngspice settings
===============================================

Symptom
-------

A design deck for the bias mismatch gave 1.24% sigma of the untrimmed current, while the trim bench
under sign-off gave 1.80% for the same seeds and netlist.

Cause
-----

The design deck ran without a .spiceinit, so ngspice used its own behaviour. The kit's models read W
as the total width of nf fingers only with `set ngbehavior=hsa`, which the kit's own spinit sets and
the sign-off runs include. Without it every multi-finger device had other dimensions, and so other
mismatch.

Fix
---

Every design run writes a .spiceinit with `set ngbehavior=hsa`, `set ng_nomodcheck` and
`set num_threads=1` into its run folder (the make targets lx-sweep and mismatch-split). With it the
design deck gives the sign-off figure for each seed exactly.

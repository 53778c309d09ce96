Design decks without the kit's ngspice settings
===============================================

Symptom
-------

benches/design/mismatch_split.sp, run for seeds 1 to 40 in folders without a .spiceinit, gave 1.24%
sigma of the untrimmed current. On the same netlist the row untrimmed_k_mismatch gave 1.80% over
seeds 1 to 30 (`signoff sim signoff/lna.toml trim --corner tt`).

Cause
-----

The design deck ran without a .spiceinit, so ngspice used its own behaviour. The kit's models read W
as the total width of nf fingers only with `set ngbehavior=hsa`, which the kit's own spinit sets and
the sign-off runs include. Without it every multi-finger device had other dimensions, and so other
mismatch.

Fix
---

Every design run copies benches/design/spiceinit, which sets `ngbehavior=hsa`, `ng_nomodcheck` and
`num_threads=1`, into its run folder as .spiceinit (the make targets lx-sweep and mismatch-split).
With it the design deck gives the sign-off figure of each seed exactly (seed 1: untrimmed k 1.01093
from both).

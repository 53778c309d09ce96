Replica drain voltage lower than the core's
===========================================

Symptom
-------

With M2B at the current density of M2 (80 um at a quarter of the current),
M1B ran at 39 mV less drain voltage than M1 at tt, and the ratio of core to
replica current moved from 3.89 at ss to 4.07 at ff (27 C, code 6, operating
points of the bias design deck benches/design/lna_bias_op.sp with its replica
stand-in). That process spread alone used up the 2% that the trim budget allows
for it.

Cause
-----

M2 has about 1.3 V across it and M2B only 0.35 V, because the drain of M2B is
the replica's gate node. Drain-induced barrier lowering at L = 0.15 um lowers
the threshold of M2, so the source of M2, and with it the drain of M1, sits
higher than the source of M2B.

Fix
---

M2B is 160 um, half the density of M2. Its lower gate-source voltage puts
M1B's drain within 20 mV of M1's, and the core-to-replica ratio is 3.97 at
tt, 3.94 at ss and 4.03 at ff in the same design deck.

These figures predate the kit's ngbehavior setting in design runs (see the note
on design decks without it) and were not repeated. Since the replica grew to
3/8 of M1, M2B is 240 um, still half the density of M2.

Icarus read $isunknown of a concatenation as unknown
====================================================

Symptom
-------

The model held rfout at zero and warned that pd or a trim bit was unknown, although the
testbench drove all five with 0 or 1.

Cause
-----

In a small test under Icarus Verilog 13, $isunknown({pd, t0}) returned 1 with pd at 1 and t0 at
0, while $isunknown of the same two bits held in one variable returned 0.

Fix
---

The model tests the reduction form, (^{pd, trim3, trim2, trim1, trim0}) === 1'bx, which is true
exactly when a bit is unknown. A faulty model that ignores pd is caught by the testbench. The load
trim bits ltrim0 to ltrim4 were later added to the same reduction, and the testbench puts an
unknown on trim1, ltrim2 and ltrim4 of the running model in turn.

Current-density check on the old replica return
===============================================

Symptom
-------

The release run of lna_bias failed its fault check because `make current-density` failed without
the fault. It found no path on the core's vss for the replica's current and read 7.3 mV of IR drop
from the source bank to the vss label nearest s1.

Cause
-----

The check still charged the replica's 1.5 mA to vss, but the source bank now returns on vss_in. On
vss the current found only the substrate ring's long way round.

Fix
---

The check follows the replica's current from the bank's heads to the vss_in label, in lna_core and
in the macro, and vss carries the bias and the follower. The drop from the bank to vss_in is 0.284
mV on average and 0.330 mV at most.

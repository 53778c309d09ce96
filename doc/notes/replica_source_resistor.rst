Replica source resistor too small
=================================

Symptom
-------

With the first replica bank of 18 parallel res_high_po units (w = 5.73 um,
l = 0.5 um) the replica source sat at 5.5 mV while the source of M1 sat at
8.4 mV (operating point at tt, 27 C, code 6, read from a design deck). The
core then ran about 4% below the replica ratio of four.

Cause
-----

The unit resistance was estimated at 159 ohm from the sheet and head values.
The kit's model gives about 101 ohm for that geometry, so the bank was
5.6 ohm instead of 8.6 ohm.

Fix
---

The bank has 12 units (8.4 ohm). The replica source now follows the source of
M1 within 0.3 mV at tt, ss and ff, and the untrimmed current at code 0 and
nominal reference is 3.2165 mA (k = 1.005), read from
``signoff sim signoff/lna.toml trim --corner tt``.

Since the replica grew to 3/8 of M1 (see the note on the untrimmed current spread) the bank has 18
of the same units, about 5.6 ohm.

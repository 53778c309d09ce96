The tuned band between the core and the follower broke the intercept check
==========================================================================

Symptom
-------

With the band resonator between the core's cubic and the follower's tanh, the testbench's
two-tone check failed for a gain of 8 and a3 of -250 (`python3 -m pytest tests/test_model.py` on
the working tree that became commit 1d35792): the third-order products read 4 to 7% above
3/4 a3 A^3, and a doubled a3 moved IIP3 by 2.98 dB instead of 3.01 dB.

Cause
-----

The core's cubic term and the tanh's own cubic term are large and of opposite sign, and only
their sum is the fitted a3. Between them, the resonator passes the tones and the products at
slightly different phases (about 1.6 mrad per MHz for a Q of 2), so the two terms no longer cancel
as intended.

Fix
---

The band acts on rfin, ahead of the whole non-linearity. The cubic and the tanh then see the same
signal and their sum is exactly the fitted a3. A blocker out of band is attenuated before it
compresses the model, which the datasheet states.

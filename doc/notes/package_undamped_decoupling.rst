Macro unstable in a package
===========================

Symptom
-------

A hand deck placed the extracted macro of commit 124fbfb in the package model of the bench package
(1 nH supplies, 0.5 nH ground bondwires into 0.1 or 0.3 nH of shared ground, the mixer on the die's
vss). At tt, K fell to -1.2 to -29.6 over the 12 package cases, |S11| reached 3.8 near 1.3 to
1.5 GHz, and S11 in the band rose above 0 dB at 1 nH.

Cause
-----

vdd_core had 10 pF of undamped MIM decoupling, which rings with its bondwire near 1.3 GHz, and vdd
had none, so the follower's signal current came from the board and returned through the ground
shared with the input. Ls also ended on vss, so that current developed a voltage inside the input
loop.

Fix
---

Each supply has 42 MIM units (53 pF) in series with 16 poly units in parallel (6.4 ohm). Ls and the
replica's source bank return on their own pin, vss_in. The same hand deck then gave K of at least
1.59 at tt with 40 pF and 5 ohm, and the bench package gives the rows at every corner.

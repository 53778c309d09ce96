Damped decoupling too small
===========================

Symptom
-------

With vss_in in place, hand decks on the extracted macro swept the damped decoupling of both
supplies over the 12 package cases. 10 pF with 10 ohm left K at 0.20 and 20 pF with 7 ohm at 0.72
(tt, 0.3 nH of shared ground). 40 pF with 5 ohm held K above 1 at tt, ss_cold and ss_hot, but only
at 1.03 at ff_cold (0.5 nH supplies, 0.3 nH ground), and 3.5 ohm dropped it to 0.74 there.

Cause
-----

Below about 40 pF the supply resonance sits near 1 GHz, where the input loop still has gain, and
its current crosses the shared ground. A damper at sqrt(L/C) of 1 nH is too light for 0.5 nH and
3 nH, while one near 1.5 times sqrt(L/C) keeps a Q near 1 over the whole sweep.

Fix
---

42 units (53 pF) with 6.4 ohm on each supply, 1.47 times sqrt(L/C) of 1 nH. The hand deck gave
K of 1.40 at ff_cold with 48 pF and 6.5 ohm, and the bench package gives 1.51 there with the drawn
arrays.

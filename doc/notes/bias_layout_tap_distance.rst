Bias diffusion too far from its taps
====================================

Symptom
-------

With only the substrate ring and the n-well ring, Magic's full rules reported 326
errors of LU.2 (N-diff distance to P-tap must be < 15.0 um) on the reference and DAC
array and 196 of LU.3 (P-diff distance to N-tap must be < 15.0 um) on the pfet mirror.

Cause
-----

The array units are 22 um long, with the channel above them and the switch row
below, and the mirror and cascode rows are each 20 um tall inside one well ring. The
middle of each is more than 15 um from every ring side.

Fix
---

A p-tap strip runs above the array and another between the switches and the array,
both joined to the substrate ring in li. An n-tap strip runs between the mirror and
cascode rows and meets the well ring at both ends. LU.2 and LU.3 pass.

Core diffusion too far from a substrate tap
===========================================

Symptom
-------

With the substrate ring as the only tap, Magic's full rules reported 65 errors of
LU.2 (N-diff distance to P-tap must be < 15.0 um) in the middle of row 1.

Cause
-----

Row 1 lies between the source bank and row 2, so its middle is more than 15 um from
every side of the ring.

Fix
---

A p-tap strip with li, tied to the ring at both ends, runs between the rows. Every
point of the diffusion is now within 12 um of a tap, and LU.2 passes.

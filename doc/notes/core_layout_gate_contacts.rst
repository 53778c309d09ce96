Core gate fingers contacted at one end
======================================

Symptom
-------

The kit's nfet generator, called with ``topc 1 botc 1``, ``l 0.15`` and ``nf 8``,
contacted fingers 1, 3, 5 and 7 at the bottom and fingers 2, 4, 6 and 8 at the top.
A count on the generated GDS found all 8 fingers contacted at one end only.

Cause
-----

With more than one finger and a length under its ``min_allc`` of 0.26 um, the
generator alternates the gate contacts. A 0.33 um poly pad over every finger at the
0.48 um pitch would break the poly spacing. A 10 um finger of 3.2 kohm that is
contacted at one end gives R/3 instead of R/12, so M1's gate resistance would be
16.7 ohm instead of 4.2 ohm.

Fix
---

The layout script of lna_core draws a poly bar across each group's finger ends,
above and below the diffusion and 0.11 um from it. The bar covers the generator's
pads and carries a licon, li and mcon over every finger, under a met1 bar that joins
the gate net.
A count on the drawn GDS (gate fingers as poly over diffusion, with a licon on poly
within 0.5 um of each end) finds 152 fingers, all contacted at both ends.

From the drawn fingers, at 48 ohm per square:

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Gate resistance
   * - M1
     - 64
     - 3.2 kohm / 12 / 64 = 4.2 ohm
   * - M2
     - 32
     - 3.2 kohm / 12 / 32 = 8.3 ohm

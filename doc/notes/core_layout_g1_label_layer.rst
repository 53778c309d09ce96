g1 port read back on met5
=========================

Symptom
-------

Once g1's joiner moved to met5, ``make layout`` stopped in lna_macro with "lna_core has
port g1 on metal5, not on metal4", although lna_core labels g1 on metal4.

Cause
-----

The label sat 0.5 um from the left edge, on the via4 array that joins the met4 port pad to
the met5 joiner. When the macro reads lna_core's GDS, Magic attaches the label to the
contact there and reports its upper layer.

Fix
---

The label of g1 is placed 2.05 um from the left edge, on the met4 port pad but clear of
its via4 cut. The macro's g1 pin and its check of the port layer are unchanged.

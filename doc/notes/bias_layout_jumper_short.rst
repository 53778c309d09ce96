Cascode source jumpers shorted two branches
===========================================

Symptom
-------

The first layout match of lna_bias merged pm_in with pm_vsf and found the nets src_in
and src_vsf joined.

Cause
-----

Each cascode finger is joined to the drains of its mirror branch by an m3 jumper in
the gap between two mirror fingers. The cascode of pm_in sat on the gap nearest to it,
so its jumper moved one gap over, onto the gap already taken by the next cascode, a
vsf one.

Fix
---

Each jumper takes the nearest gap that is free and at least 0.8 um from its cascode
finger.

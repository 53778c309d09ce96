Single cuts on the bias stubs
=============================

Symptom
-------

The current-density check failed lna_bias on two paths at ff_cold. The vdd stub carried
1.86 mA through one via2 cut and two via3 cuts in series (388% of the kit's 0.48 mA a
cut), and the vg1 stub 1.50 mA through one via2 and two via3 cuts (313%). DRC and LVS
passed.

Cause
-----

The m4 stubs that take the mirror's outputs down to the channel were drawn with the same
single-cut stack as the low-current bias nets, although the vdd stub carries the whole
mirror and the vg1 stub the whole replica current.

Fix
---

The vdd and vg1 stubs get via2 and via3 arrays of two columns, with enough rows for 1.5
times their worst-corner current, which gives six cuts at each level. The m3 channel
track is widened round the lower via3 array. The check then reads 65% on the vdd stub and
52% on the vg1 stub. The vdd path reaches the mirror's m2 track without a via1, and each
finger's own via1 carries about 25 uA.

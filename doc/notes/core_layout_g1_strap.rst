Core DRC after the g1 strap and the bank return
===============================================

Symptom
-------

Once the g1 straps and the bank's met4 return were drawn, KLayout reported m4.5ab and
Magic met4.5b once (lower g1 strap 0.32 um from the return plate), and m3.4 and met3.4
reported 40 and 81 via2 cuts without met3 overhang at the tie between the return and the
substrate ring.

Cause
-----

The return plate is 9.8 um wide, and met4 wider than 3 um needs 0.4 um to any other met4,
not 0.3 um. At the tie, met3 and via2 were painted on the same rectangle, while Magic's
via2 needs 0.025 um of met3 beyond its contact area.

Fix
---

The lower strap starts 0.4 um above the plate, and its via3 band ends 0.1 um inside it.
The tie paints its met2 and met3 0.1 um wider than its cuts on each side.

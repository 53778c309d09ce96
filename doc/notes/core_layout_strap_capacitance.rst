Core wiring capacitance over its budget
=======================================

Symptom
-------

The extracted core (``signoff extract signoff/lna_core.toml lna_core``) holds more
capacitance on every RF net than the wiring budget of the architecture (Layout).
The totals are to all other nets, from the extraction of the drawn layout.

.. list-table::
   :header-rows: 1

   * - Net
     - Budget (fF)
     - Extracted (fF)
     - Inside the groups (fF)
     - Rest (fF)
   * - g1
     - 50
     - 66.4
     - 35.7
     - 30.7
   * - d1
     - 30
     - 89.2
     - 62.3
     - 26.9
   * - s2
     - 20
     - 60.7
     - 38.1
     - 22.6
   * - d2
     - 40
     - 49.9
     - 32.4
     - 17.5
   * - vg1
     - 30
     - 83.1
     - 41.1
     - 42.0

Cause
-----

Most of it lies inside the transistor groups. Each source and drain strip carries
a li strip 10 um long, 0.31 um from the next strip of the other net, and the gate
edges face the li of both. An extraction of single groups with their gate bars gives
6.1 fF from drain to source and 1.4 fF from drain to gate in one 8-finger group of
M1, and 3.0 fF and 0.7 fF in one 4-finger group of M2. Times the 8 groups of each
device, these make up the column inside the groups. The rest is the bars, buses,
via stacks and the strips that face a neighbouring group.

Fix
---

The drain metal of M1 and M2 covers the top 40% of each strip and the source metal
the bottom 60%, so that their met1 strips barely face each other. With met1 over the
whole of every strip, d1 had 140 fF (s1 158 fF, d2 74 fF, s2 94 fF) in the same
layout. The g1 and vg1 buses of row 1 are 0.4 um apart, and the rep_d and vg1 bars
are 1.1 um wide.

What stays above the budget is mostly inside the groups. The rest is within the
budget on g1, d1 and d2, 2.6 fF over on s2 and 12 fF over on vg1. The part inside
the groups would shrink with shorter li strips, at the cost of source and drain
resistance.

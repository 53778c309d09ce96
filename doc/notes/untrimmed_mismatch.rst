Untrimmed current spread from the bias mirror
=============================================

Symptom
-------

At tt_mm the untrimmed core current at code 0 spread with 2.37% sigma over 60 seeds
(`make mismatch-split`), so 3 sigma was 7.1% against the 5% that the trim range allows. A sample 7%
low at a reference 20% low stops at code 15 below 3.84 mA.

Cause
-----

The split of each sample into its mirror steps showed that the pfet mirror from the DAC to vg1 gave
1.83% of it. Its input device had ten fingers of 2 um by 0.5 um, 10 um2 in all, carrying about 4 uA
each, and its Vt mismatch was multiplied by a gm/Id near 15. M1 against a replica of 1/4 of it added
1.45%, and the DAC 0.36%.

Fix
---

The mirror fingers are now 4 um by 2 um (80 um2 at the input), which brings the mirror to 0.60%, and
the replica is 3/8 of M1, which brings M1 against M1B to 1.25%. The same run gives 1.34% for the
untrimmed current, and the row untrimmed_k_mismatch holds it over 30 samples of the trim bench. The
longer fingers raise the mirror Vsg, so the DAC drains sit at 0.36 V at ss_cold (-40 C, 1.7 V), and
the DAC ratio there is 2.6% low. The trim runs at 27 C, where the drop is 1.1% at the slow corner, so
the trimmed current is not affected. The larger gate area on the mirror node lengthens the settling
after power-up from about 310 ns to about 555 ns at ss_cold (`signoff sim signoff/lna.toml power_up
--corner ss_cold`).

Untrimmed current spread from the bias mirror
=============================================

Symptom
-------

At tt_mm the untrimmed core current at code 0 spread with 2.37% sigma over 60 seeds
(`make mismatch-split` on the first cut), so 3 sigma was 7.1% against the 5% that the trim range
allows. A part 7% low with a reference 20% low would stop at code 15 below 3.84 mA.

Cause
-----

The split of each sample into its mirror steps showed that the pfet mirror from the DAC to vg1 gave
1.83% of it. Its input device had ten fingers of 2 um by 0.5 um, 10 um2 in all, carrying about 4 uA
each, so it ran near weak inversion with little gate area. M1 against a replica of 1/4 of it added
1.45%, and the DAC 0.36%.

Fix
---

The mirror fingers are now 4 um by 2 um (80 um2 at the input), which brings the mirror to 0.60%, and
the replica is 3/8 of M1, which brings M1 against M1B to 1.25%. The same run gives 1.34% for the
untrimmed current, and the row untrimmed_k_mismatch holds it over 30 samples of the trim bench. The
longer fingers raise the mirror Vsg, so the DAC drains sit at 0.36 V at ss_cold (-40 C, 1.7 V), and
the DAC ratio there is 2.6% low. At 27 C on the same slow models it is 1.1% low, and the trim runs at
27 C, so the trimmed current is not affected. Both figures are operating points of
benches/design/mismatch_split.sp with the sign-off header of ss_cold, without mismatch, and once more
with its temperature set to 27 C and the supply to 1.8 V. The larger gate area on the mirror node
lengthens the settling after power-up from 310 ns in the sign-off run of the first cut to 555 ns
at ss_cold (`signoff sim signoff/lna.toml power_up --corner ss_cold`).

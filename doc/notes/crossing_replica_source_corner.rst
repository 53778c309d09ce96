Untrimmed current follows the resistor corner
=============================================

Symptom
-------

At the crossings that set the kit's resistors and capacitors against the transistors, the own row
untrimmed_k_process (0.99 to 1.03 at 27 C and 1.8 V) is missed (`make crossings`, figures in the
crossing tables). The untrimmed k is 0.9869 with ss transistors and low passives, a miss of 0.0031,
and 1.0549 with ff transistors and high passives, a miss of 0.0249. At the sign-off corners, where
the passives follow the transistors, it is 1.0226 (ss_cold) and 1.013 (ff_cold). Every row of the
specification is still met there, because the trim absorbs the shift.

The margin left to the trim is thin at the low end. A first crossing run, on an earlier revision of
lna_bias and lna_core, gave k = 0.9841 at the same crossing, and one of ten mismatch samples at a
reference of 0.8 ran out of codes: code 15 gave 3.839 mA, 1.05 uA below the 3.84 mA of the row
core_current_mismatch, and the production procedure rejected the part. On the present revision that
sample reads 3.848 mA.

Cause
-----

The replica source bank of lna_core (18 res_high_po units, about 5.7 ohm) copies the DC loss of Ls,
which the coil model fixes at 2.15 ohm at every corner. The bank moves with the kit's resistor
corner, so the replica and M1 see different source drops and k follows the passives. With the bank
replaced by a fixed 5.667 ohm resistor in copies of the cells (trim bench at iref_scale 1.0,
`signoff sim` with --samples 0, run folder build/crossings/k_cause), k changes with the passives as
follows:

=========== ============== ================ ==========
Transistors Passives       res_high_po bank Fixed bank
=========== ============== ================ ==========
ss          high (ss_cold) 1.0226           1.0082
ss          low            0.9869           1.0026
ff          low (ff_cold)  1.013            1.0281
ff          high           1.0549           1.0403
=========== ============== ================ ==========

The spread with the passives falls from 3.6% to 0.6% with ss transistors and from 4.1% to 1.2% with
ff transistors.

Fix
---

No fix is made in the circuit yet. The replica source copy needs a resistance that does not follow
the poly corner, as the coil loss it copies does not, and k must then be centred again. Until then
the crossings are listed as missed in the crossing tables.

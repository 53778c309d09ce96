Untrimmed current follows the resistor corner
=============================================

Symptom
-------

At the crossings that set the kit's resistors and capacitors against the transistors, the own row
untrimmed_k_process (0.99 to 1.03 at 27 C and 1.8 V) is missed. On the extracted lna_core and
lna_bias (`make crossings`, see Crossings of the corners) k is 0.9774 with ss transistors and low
passives and 1.0443 with ff transistors and high passives. At the sign-off corners, where the
passives follow the transistors, it is 1.004 to 1.011. Every row of the specification is still met
at the crossings, because the trim absorbs the shift. The lowest mismatch sample at a reference of
0.8 trims to 3.909 mA and the highest at 1.2 to 4.074 mA.

The margin left to the trim is thin. The trim reaches 4 mA within 4% for k from 0.9375 to 1.083 at
a 20% reference error, and 3 sigma of mismatch is about 4%. A first crossing run on the schematic,
on an earlier revision of lna_bias and lna_core, gave k = 0.9841 at the low crossing, and one of ten
mismatch samples at a reference of 0.8 ran out of codes (3.839 mA at code 15, 1.05 uA below the row
core_current_mismatch).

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
the poly corner, as the coil loss it copies does not, and k must then be centred again. The kit's
metal resistors follow their own corner by about the same 15%, so they are no cure. The case is
listed on the pending list of the sign-off until it is mended.

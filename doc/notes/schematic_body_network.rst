Schematic S21 read 0.3 to 0.5 dB under the extracted blocks
===========================================================

Symptom
-------

The first comparison of the schematic with the extracted blocks, .sp at 2.44 GHz with the
trim search in the deck, gave 14.95 dB on the schematic against 15.30 dB extracted at tt, and
15.84 dB against 16.35 dB at ss_hot. A model fitted on that schematic would have missed the
specification's 0.5 dB agreement with the transistors at ss_hot. The extracted wiring added to
the schematic moved it by only 0.02 dB.

Cause
-----

The kit's nfet model sets rbodymod = 1 with a 50 ohm body network (rbdb, rbsb, rbpb) in every
instance, and does not scale it with nf. One nf=64 instance of M1 therefore carries 64 times
the body resistance of the 64 single-finger devices that the layout draws and Magic
extracts. The operating points agree exactly (id, gm, gds, cgs, cdb of the one instance
equal 64 times those of a finger), so only the AC losses into the body differ. Split one
device at a time at tt, M1 alone raised S21 by 0.41 dB, M2 by 0.23 dB and the replica M1B by
0.18 dB.

Fix
---

ip/lna_core.spice gives every finger of M1, M2, M1B and M2B its own instance, as drawn. LVS
still matches, because parallel devices are merged. The linearity bench adds the extracted
wiring of lna_core and lna_bias to their schematics, because the drawn blocks carry no wire
load of their own. With both, .sp on the schematic and on the extracted blocks agree within
0.025 dB at tt, 0.04 dB at ss_hot and ss_cold and 0.02 dB at ff_cold (hand runs of the .sp
deck on both netlists with the trim search in the deck).

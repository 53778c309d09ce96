Whole-circuit gain read 6 dB low
================================

Symptom
-------

The first run of the function bench at tt
(`signoff sim signoff/lna.toml function --corner tt`) printed 9.5 dB, while the
S-parameter bench gave an S21 of 15.5 dB on the same netlist.

Cause
-----

The bench took 20 log10 of the output swing over the source swing. S21 is
defined against the open-circuit source voltage x, as 2 v(rfout) / x, so the
factor of 2 was missing.

Fix
---

The bench prints 20 log10(2 v(rfout) / x). At tt it now reads 15.5 dB, within
0.1 dB of the S-parameter bench.

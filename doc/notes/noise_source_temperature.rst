Noise figure read 0.2 dB high
=============================

Symptom
-------

The noise bench read about 0.2 dB above F = 1 + inoise^2 / (4 k 290 K 50 ohm)
taken on the same netlist with a noiseless source, at every corner (2.84 against
2.62 dB at tt, `signoff sim signoff/lna.toml noise --corner tt`).

Cause
-----

The source resistor carried `temp=16.85` to stand for 290 K. In the .noise
analysis of ngspice 45 a resistor's `temp=T` gives a noise temperature of
T + 300.15 K at every circuit temperature, so the source was at 317 K, and the
bench took 10 log10 of the input-referred noise over the noise of a 290 K source.

Fix
---

The source resistor is noiseless (`noisy=0`), and benches/noise_figure.inc takes
F = 1 + inoise^2 / (4 k 290 K 50 ohm), worst over the band of the deck, which is
the definition and needs no source temperature. The include stops the deck with
an error when there is no noise plot, when inoise_spectrum is missing or outside
0 to 1 uV/sqrt(Hz), or when sqrnoise is set. ngspice 45 only warns on stderr and
exits 0 for a missing plot or vector, so the include quits with exit code 1.
tests/test_noise_figure.py holds it to a 50 ohm series resistor before an open
output, 3.09 dB at 27 C and 3.49 dB at 85 C.

The bench now gives the figures below (`signoff sim signoff/lna.toml noise --corner NAME`).
Before is the earlier deck, with the 317 K source, run in the same way on the same netlists.

======= ========== =========
Corner  Before     After
======= ========== =========
tt      2.84 dB    2.62 dB
ss_hot  3.19 dB    2.99 dB
ss_cold 2.23 dB    1.98 dB
ff_cold 2.20 dB    1.95 dB
======= ========== =========

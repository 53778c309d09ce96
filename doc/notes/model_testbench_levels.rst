The model testbench read its checks too close to its own limits
===============================================================

Symptom
-------

Three checks of model/lna_tb.sv failed on parameters that the model handles correctly:

- The two-tone products missed 3/4 a3 A^3 by 1.1% at -60 dBm a tone, more than at -50 dBm
  (`make model-check` at its default parameters, on the working tree that became commit 1d35792).
- Under the planted fault vsf_mirror_half_width, the release run of signoff/lna.toml on commit
  9db7c10 stopped at ss_cold with "S21 16.1325 dB, the gain law gives 16.1429 dB", so the
  fault's row model_s21 had no value at that corner and the fault check failed.
- The first two-tone checks at -40 dBm failed on fifth-order terms of the clip, in the linearity
  bench at tt (`signoff sim signoff/lna.toml linearity --corner tt` on the same working tree).

Cause
-----

- The testbench waited for the core current to settle within 1e-5 of its final value. Over the
  1 us window the gain still drifted by a few parts in 1e6, and that slow change spread the
  fundamentals into the product bins at about the products' own level.
- The fault halves the follower's current, so the clip falls to 0.16 V. At -40 dBm the tanh
  already took 0.01 dB off the small-signal gain.
- At -40 dBm the clip's fifth-order terms reach about 1% of the third-order products.

Fix
---

The testbench waits for the current to settle within 1e-11 before the two tones, reads the
two-tone products at -60 dBm a tone, and reads every small-signal gain at -60 dBm. The bench runs
the model's two tones at -60 dBm or 50 dB under the model's own intercept, whichever is lower.

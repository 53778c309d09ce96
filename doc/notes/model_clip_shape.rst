A hard clip at the follower's sink current missed the compression point
=======================================================================

Symptom
-------

The first cut of the model put the fitted cubic ahead of a hard clip at the follower's sink
current times the mixer input's impedance (about 0.35 V at tt). With the tt figures of the
linearity bench (`signoff sim signoff/lna.toml linearity --corner tt` on commit ffa7748: a1 2.849
and a3 -22.1 in x, input P1dB -15.12 dBm on the transistors), the
model compressed by 1 dB only at -13.4 to -13.7 dBm, 1.5 to 1.7 dB late (a sweep of the model's
equations in Python, with clip levels from 0.33 to 0.38 V).

Cause
-----

A hard clip adds nothing until the output reaches it, while the follower's gain already falls as
M3's current swings toward zero. The transistors' compression curve rises smoothly from about
-20 dBm, and above -10 dBm its output saturates like a symmetric clip.

Fix
---

The follower is a tanh at the same level, Vclip tanh(u / Vclip), whose own third-order term is
taken out of the core's cubic so that the whole keeps the fitted a3. The row model_p1db then read
0.12 dB at tt, 0.30 dB at ss_hot, 0.05 dB at ss_cold and 0.85 dB at ff_cold against its 1 dB, in
the release run of signoff/lna.toml on commit 1a99890. ff_cold has the least margin, where the
model compresses 0.85 dB later than the transistors.

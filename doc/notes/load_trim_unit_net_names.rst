Load units hidden from the model's schematic
============================================

Symptom
-------

The first full run of signoff/lna.toml with the load trim drawn (`signoff run signoff/lna.toml`
on commit d1edab5) met every row, but the model's
agreement with the extracted macro fell: model_band read 0.58 dB at ss_hot (S21 at 3.0 GHz
15.50 dB on the schematic against 14.91 dB on the extracted macro) and model_code_s21 0.24 dB,
against 0.06 dB before the load trim. The planted fault vsf_mirror_half_width was then no longer
caught by model_s21, whose error with the fault read 0.28 to 0.48 dB.

Cause
-----

The layout left the 31 unit nodes unnamed, so benches/wiring.py could not place their 47 fF of
wiring in the schematic that the model is fitted on. Each unit is 9.9 kohm, but at 3 GHz its
node's 1.5 fF still shows on d2 (omega C R near 0.3), so the extracted tank carried about 45 fF more
than the schematic, and its band sat lower. The fault's drop in gain then cancelled part of that
offset.

Fix
---

The layout labels each unit's node unit_N and each gate bus load_on_bN, as the schematic names
them. The wiring left out of the schematic fell from 202.5 to 154.3 fF (the bias's unnamed inner
nets, as before), and `signoff sim signoff/lna.toml linearity` on the tree committed as 717db83 gave model_band 0.065 dB and
model_code_s21 0.094 dB at ss_hot, and 0.031 dB and 0.077 dB at ff_cold.

Trim DAC steps compressed at the top codes
==========================================

Symptom
-------

The first run of the dac bench (row dac_steps, at most 0.5 LSB) on the schematic missed at two
corners. The ratio read from the core current at code 15 was 1.263 at tt against 1.280, so
0.55 LSB, and 0.80 LSB at ff_cold (`signoff sim signoff/lna_bias.toml dac --schematic`). The error
grew steadily with the code, so the steps were compressed and not merely offset.

Cause
-----

Operating points of the whole LNA at codes 0 and 15 split the error into its stages. At ff_cold the
DAC gave 0.4%, the pfet mirror 0.9% and the core against its replica 0.7%, about 2.0% in all, where
the row allows 1.25% at code 15.

- The mirror devices run in triode with their Vsd set by the cascodes, so the branch ratio follows
  the cascode source voltages. At L=0.15 the cascodes have a large DIBL, and their drains (pmir near
  0.55 V, vg1 near 0.75 V) move apart as the code raises the current. The sources then move apart by
  9 mV between codes 0 and 15.
- At ff_cold M1 came within a few tens of millivolts of triode at code 0 (d1 at 0.25 V), so the
  few millivolts between d1 and the replica drain moved the core current against the replica's.
- The DAC unit drains follow pmir down by about 60 mV over the codes, which costs 0.4% at every
  corner.

Fix
---

The cascodes and their replica are now L=0.5, which takes the mirror stage to 0.1%, and r2 is
16 um long (3.8 kohm against 3.3 kohm), which raises d1 by about 40 mV and takes the core stage at
ff_cold to 0.4%. The DAC stage is left as it is. The longer cascodes raised the untrimmed current
by about 1.5%, so the vg1 mirror output went from 62 to 61 fingers to centre k again (1.004 to 1.011
over tt, ss_cold and ff_cold in `signoff run signoff/lna.toml`). On the extracted lna_bias the row
now reads 0.29 LSB at tt, 0.01 at ss_hot, 0.17 at ss_cold and 0.31 at ff_cold (`signoff run
signoff/lna_bias.toml`).

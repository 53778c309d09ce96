Extracted bias too slow for the benches
=======================================

Symptom
-------

The extraction gives every finger its own device. The first cut of lna_bias had pfet
mirror fingers of 4 um and cascode fingers of 2 um (309 fingers on the vg1 mirror and
309 on its cascode), about 1,070 devices once split into fingers. A copy of the
schematic with one instance a finger, simulated in place of lna_bias, took 396 s for
``signoff sim ... trim --corner tt`` against 42 s for the schematic, and 34 s against
5 s for power_up.

Cause
-----

The pfet mirror and its cascodes held four fifths of the fingers. Each bench runs the
netlist at four corners, and the trim bench with mismatch samples as well.

Fix
---

Every mirror branch now uses fingers of 20 um by 2 um, so the ratios still hold finger
for finger, and every cascode finger is 20 um wide. The finger counts are:

=========  ======  =======  ==========
Branch     Before  After    Current
=========  ======  =======  ==========
pm_in      10      2        50 uA
pm_vg1     309     62       1.55 mA
pm_vsf     28      6        150 uA
pm_vg2     25      5        125 uA
det_load   1       1        25 uA
cascodes   347     35
=========  ======  =======  ==========

The vg1 ratio moves from 30.9 to 31.0 and k from 1.015 to 1.018 at tt (1.023 at
ss_cold, 1.013 at ff_cold). The vsf branch cannot stay at 5.6 fingers, so it carries
150 uA and the follower about 7.5 mA, which brings the supply current to 12.71 mA at
tt. The detector nfet grew to 2.1 um for the larger det_load current and still trips
at 0.84 V. The replica is one finger of 8 um. With its old fingers of 2 um its Vsg was
15 mV below that of the wide cascodes, and the mirror devices lost that much of their
Vsd (operating point of the whole LNA at ss_cold and code 6).
``make mismatch-split`` gives 0.61% sigma for the mirror and 1.35% for k.
The vg1 branch later went to 61 fingers, when longer cascodes raised k (see Trim DAC
steps compressed at the top codes).

The extracted netlist has 470 devices. The reference and DAC array accounts for 285
of them, because the 1.25 width ratio needs fingers of 1 um. Wall times at tt, each
extracted run including about 5 s of extraction:

=========  =========  =========
Bench      Schematic  Extracted
=========  =========  =========
trim       33 s       112 s
s_params   2.9 s      12.7 s
noise      2.7 s      12.4 s
power_up   3.6 s      15.3 s
function   5.8 s      24.6 s
=========  =========  =========

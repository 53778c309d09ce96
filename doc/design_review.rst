Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults that they could show. A second review of
the plan added case S1. Findings 11 to 13 come from a review of the first whole circuit, 14 to 20
from a review of the plan for the layouts and the model, 21 to 27 from a review of the drawn core and
bias, and 28 to 32 from a review of the plan for the drawn macro. The table gives each finding with
its failing case, its severity, the fix in this design and the row, test or run that covers it. A
finding whose part is not built yet is open and stands on the pending list of the sign-off.
Finding 33, on the model's gain law, comes from the same review. Findings 34 to 41 come from a
review of the drawn macro and of the plan for the gain trim, and 42 to 46 from a review of the plan
for the package.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 1/20 test replica reads the core current with 2 to 4% sigma of Vt mismatch and misses the Ls
       and Lx DC drop, so the trim cannot land within 4%.
     - serious
     - No test replica. The trim reads the vdd_core current, which is the current of Ld and Rd alone.
     - Rows core_current and core_current_mismatch, judged on the trim bench, which reads vdd_core.
   * - 2
     - A 1/80 bias replica gives the untrimmed current k a sigma of 4 to 10%, beyond the DAC reach
       (k from 0.9375 to 1.083 for a 20% reference error).
     - serious
     - The replica M1B and M2B is 3/8 of M1 and M2 in lna_core, copies the Ls drop with 18 parallel
       res_high_po units and centres k near 1.01. See case S1 below for the size.
     - Rows core_current_mismatch, untrimmed_k_mismatch and untrimmed_k_process. The trim bench prints
       the untrimmed current at codes 0 and 15 and k.
   * - 3
     - Settling to 2% of current needs about 6.2 time constants, and Rg sized from Cgs alone but loaded
       by Cin gives microseconds.
     - serious
     - Rg (5 kohm) connects at the junction of Cin and Lg. A hold-off keeps vg1 low until vg2 is up.
     - Row settle at every corner, and the crossing runs of `make crossings` (see Crossings of the
       corners).
   * - 4
     - The gain budget did not close, the load alone gave about 33 dB, and IIP3 failed.
     - serious
     - Rd (300 ohm, res_high_po) across Ld sets about 15 dB of S21. The follower runs at 7.5 mA.
     - Row s21 at every corner. The IIP3 half is open until the linearity bench is built.
   * - 5
     - model_s21 compared the model with its own fit, and the IIP3 power was read 6 dB high.
     - serious
     - Every bench defines x as the source voltage, S21 as 2 v(rfout) / x and the input power as
       x^2 / (8 x 50 ohm).
     - Rows iip3 and model_s21 on the linearity bench, which compares the model with .sp on the
       extracted blocks. tests/test_linearity_fit.py and tests/test_model.py check the fit, the
       power definition and the intercept on known cubics. The planted fault vsf_mirror_half_width
       fails model_s21.
   * - 6
     - reset restores the deck's .temp and alterparam survives reset, so a trim loop that sets them once
       measures the corners at the wrong temperature and supply.
     - serious
     - benches/trim_search.inc sets 27 C after every reset and restores the corner's temperature and
       supply. Every deck prints meas_vdd and meas_temp.
     - Test of the equal code from the procedure and the include at tt, ss_cold and ff_cold, and row
       trim_agreement at the same corners.
   * - 7
     - An open test pin, a part out of range at code 15, or a part with a trim line stuck low was
       reported as trimmed.
     - minor
     - The production procedure and the plain-deck search reject an open pin, and a part whose
       current at the chosen code, end code or not, is outside 3.84 to 4.16 mA.
     - Tests of the trim procedure and the search deck (open pin, saturated search, stuck trim line,
       tie, garbled reading), and rows trim_stuck_rejected and trim_stuck_search_rejected.
   * - 8
     - The replica current returned through Ls, so the core current had two values.
     - minor
     - Moot after finding 1. The core current is the vdd_core current.
     - Trim bench, which reads the vdd_core supply.
   * - 9
     - iref had no path in power-down, so the operating point did not converge.
     - minor
     - An nfet parks iref at vss when pd is high.
     - Bench power_up, which starts from a converged operating point with pd high and prints the
       power-down current.
   * - 10
     - The linearity sweep could exceed the run limit.
     - minor
     - The fast Rg node of finding 3 and one staircase transient of 6 to 8 levels.
     - The levels run as separate ngspice runs of 12 ns on the schematic, two at a time. The bench
       prints its CPU time, 142 to 145 s a corner in the release run and 208 to 220 s in the CI run
       of e08ba1e, on a busier machine.
   * - 11
     - The noise bench set its source resistor to temp=16.85, which ngspice 45 turns into a 317 K
       source, so NF read about 0.2 dB high at every corner.
     - serious
     - The source is noiseless and F = 1 + inoise^2 / (4 k 290 K 50 ohm), computed in
       benches/noise_figure.inc.
     - tests/test_noise_figure.py (a 50 ohm series resistor gives 3.09 dB at 27 C and 3.49 dB at
       85 C, and a missing noise plot or vector fails), and rows nf and nf_stretch.
   * - 12
     - abs(delta) reaches 0.978 and mu 1.004 at 0.1 GHz at ff_cold, where Cin and Cout reflect almost
       everything.
     - minor
     - None needed, the rows are met. The datasheet will plot K, delta and mu against frequency.
     - Rows k_min and delta_max on the extracted core and bias. The plot comes with the datasheet.
   * - 13
     - The crossings move S21 and NF further than the corners do (13.4 dB and 3.44 dB at ff, 1.7 V,
       85 C with low passives).
     - minor
     - The crossings are run outside CI on the extracted blocks and recorded.
     - `make crossings` (see Crossings of the corners).
   * - 14
     - A linearity sweep on the extracted netlist takes about an hour a corner, and the specification
       takes a3 from the schematic anyway.
     - serious
     - The linearity bench sweeps the schematic netlists and takes .sp S21 from the extracted ones.
     - Rows iip3 and model_s21. The schematic of the drawn blocks carries one device a finger and
       their extracted wiring, so the sweep and the extracted blocks agree within 0.05 dB.
   * - 15
     - The follower clips near -16 dBm at ss_cold, so a cubic fit that reaches it moves IIP3 by 2 to
       5 dB with the top level.
     - serious
     - The sweep stays 10 dB below the input 1 dB compression point, and the fit carries a bounded
       fifth-order term.
     - Row iip3. The bench finds the compression point from 13 levels up to -4 dBm, keeps the
       staircase 10 dB under it and refuses a fit whose fifth-order share at the top level passes
       0.25. A two-tone run on the schematic at ss_cold (make two-tone) reads 0.34 dB under the
       model.
   * - 16
     - A drawn block alone has no operating point without an ideal bias standing in for its
       neighbour.
     - serious
     - signoff/lna_core.toml and signoff/lna_bias.toml list only their drawn leaf. Their benches
       include the top cell and the other blocks' schematics and run the trim.
     - Rows core_s11 (bench core_match) and dac_steps (bench dac).
   * - 17
     - The kit's nfet model has no gate resistance and the extraction adds none. Contacted at one
       end, M1's gate would add 16.7 ohm and raise NF at tt by about 0.7 dB.
     - serious
     - Every gate finger of lna_core is contacted at both ends (poly bars drawn by the layout script,
       because the generator contacts alternate fingers at one end only). The cell lna carries M1's
       computed gate resistance as an estimate (5.7 ohm since finding 24). M3 has 5 um fingers, and
       its 7 ohm moves S21 by 0.01 dB and NF by 0.02 dB in a schematic run with and without it.
     - Row nf on the extracted macro, which includes M1's estimate, and
       doc/notes/follower_gate_resistance.rst for M3.
   * - 18
     - Rx could not be drawn at 1 um, because the res_high_po generator draws only its fixed widths.
     - minor
     - Rx is 1.41 um wide and 66.73 um long (15.6 kohm at tt and 27 C, from an ngspice run).
     - Rows settle and core_current on the extracted bias, LVS of lna_bias.
   * - 19
     - model_s21 on one netlist reads under 0.1 dB by construction.
     - minor
     - The schematic-fitted model is compared with the extracted transistors.
     - Row model_s21, and the planted fault vsf_mirror_half_width, which changes the bias schematic
       alone and fails model_s21 (0.62 dB at ss_hot, above the limit at three corners, in the
       faults check of the release run of c32777c).
   * - 20
     - M2 and M2B have 32 and 24 fingers, so groups of 8 to 3 did not fit, and s2 had no wire load.
     - minor
     - M2B is spread through M2 in groups of 4 to 3. s2 is drawn, and its wiring is in the
       extracted macro.
     - LVS of lna_core and lna_macro.
   * - 21
     - In lna_bias the vdd stub (1.85 mA) and the vg1 stub (1.5 mA) each ran through one via2 cut and
       one via3 cut, three to four times the kit's limit of about 0.5 mA a cut, and DRC and LVS
       cannot see it.
     - serious
     - Both stubs have arrays of six via2 and six via3 cuts, counted in the layout script from the
       worst-corner current. An own check compares every drawn path above 0.29 mA with the kit's
       technology LEF limits at Tj = 90 C.
     - `make current-density` in `make test` (vdd stub at 65% of its limit, vg1 stub at 52%), and the
       planted fault vg1_stub_single_cut in signoff/lna_bias.toml.
   * - 22
     - With pd high, lna_bias sinks the whole reference current to vss, so the macro still takes
       50 uA through iref, and the supply figure in power-down was taken at the four corners only
       (35 nA at ff, 1.7 V, 85 C).
     - serious
     - iref keeps its path to vss in power-down, so the operating point stays defined. The datasheet
       gives the pin's voltage and current in power-down and says that the reference source must be
       switched off with pd.
     - Rows pd_current (every corner) and pd_current_hot (85 C at 1.7 and 1.9 V on the tt, ss and
       ff processes), at most 1 uA, from benches/pd_current.sp. The release run read 50.7 nA at
       worst (ff, 85 C, 1.9 V) and 35.6 nA at ff, 1.7 V, 85 C.
   * - 23
     - The model has the ports x, pd and rfout, none of the macro's pins, acts on pd at once and has a
       flat gain from DC.
     - serious
     - model/lna.sv has the pins of lna. rfin carries the incident wave, the core current follows
       iref, the code and the corner's untrimmed k, the gain follows the current by a fitted law,
       a resonator gives the band, a tanh at the follower's sink current gives the clip, and the
       current rises after pd falls with a fitted delay and time constant.
     - Rows model_s21, model_code_s21, model_band, model_p1db and model_settle of the linearity
       bench, and the self-checking testbench model/lna_tb.sv (`make model-check`,
       tests/test_model.py).
   * - 24
     - g1 reached M1's 64 fingers through two met2 buses fed from one end, about 2.5 ohm that the
       extraction drops.
     - serious
     - g1 runs on met4 straps over both gate ends, with a via stack at every group. What remains
       (0.34 ohm) and the 128 poly contacts (1.19 ohm), which the first estimate also left out, join
       M1's estimate in ip/lna.spice, now 5.7 ohm.
     - Row nf on the extracted macro. With the old buses and the contacts (7.9 ohm) NF read 3.03 dB
       at tt and 3.53 dB at ss_hot, and with the straps (5.7 ohm) 2.85 dB and 3.34 dB
       (`signoff sim signoff/lna.toml noise` at each corner).
   * - 25
     - The sign-off marked every row of the LNA "met on the schematic", because lna_sf had no layout,
       and the capacitors, resistors and wires between the blocks were estimates.
     - serious
     - lna_sf and the top cell lna_macro are drawn. signoff/lna.toml lists lna_macro alone, so every
       row simulates the whole macro extracted.
     - Every row of signoff/lna.toml, and the configurations signoff/lna_sf.toml (follower_s21) and
       signoff/lna_macro.toml (macro_s11).
   * - 26
     - The noise of this LNA against a peer design on the same coils, without a budget by part.
     - minor
     - The datasheet gives the noise budget of the extracted macro by part at tt and ss_hot. M1,
       Lg and M1's gate resistance take two thirds of F - 1 at tt.
     - `make noise-budget` (doc/noise_budget.rst), whose totals reproduce the noise bench's NF.
   * - 27
     - S22 and S12 are not given.
     - minor
     - The s_params bench prints s22_db (worst in the band) and s12_db (worst from 0.1 to
       10 GHz), and the datasheet gives both at every corner. They are not rows.
     - benches/s_params.sp, tests/test_s_params.py.
   * - 28
     - With the macro listed alone, the linearity bench no longer finds lna_core and lna_bias in the
       flat extraction, and a schematic of the macro has no wiring once the estimates leave the
       drawn cells.
     - serious
     - benches/wiring.py places every capacitor of the flat extraction on the level of the
       schematic that holds both its nets, and the linearity bench sweeps that schematic. A leaf's
       own configuration defines the cell macro_wiring on the macro's ports from the extracted
       macro, less the leaf's own extraction (`make wiring`).
     - tests/test_wiring.py, rows iip3 and model_s21, and rows core_s11, dac_steps and
       follower_s21.
   * - 29
     - Once Rd is inside the drawn macro, a slip in its schematic alone only breaks LVS, so
       load_resistor_on_vss would no longer move the supply current.
     - serious
     - The patch makes the same slip in ip/lna_macro.spice and layout/lna_macro.tcl, and its build
       step remakes the macro's GDS.
     - The planted fault load_resistor_on_vss in signoff/lna.toml (row supply_current).
   * - 30
     - 1.5 mA into the replica along its gate wiring, or a replica ground shared with the follower's
       return, moves the untrimmed current unseen by a capacitance-only extraction.
     - serious
     - Rg takes vg1 from M1B's lower gate bus on a met2 wire that carries no current. The replica's
       source bank returns on its own met4 plate to the ground pin of Ls.
     - `make current-density`, which prints the IR drop along both sensed references.
   * - 31
     - A check that charged every drawn shape with the whole current would fail every correct
       layout, because each finger strip carries only its share and li1 and licon have no limit.
     - serious
     - The check solves the DC current flow of each net on a grid, feeds every finger strip its
       share by channel width, and compares every metal piece and via array with its limit. It says
       that li1 and licon are not checked.
     - tests/test_current_density.py.
   * - 32
     - The MIM generator clamps w and l at 30 um without an error, so a 50 um Cin would be drawn at
       1.8 pF.
     - serious
     - Cin, Cout, the vg2 bypass and the vdd_core decoupling are arrays of equal units (25 um, 20 um
       for Cout), written in the schematic as the same units.
     - LVS of lna_macro.
   * - S1
     - By hand calculation a replica of 1/10 of M1 gives about 2.1% sigma of k before the DAC and
       mirror add theirs, so the trim can run out of range at a reference 20% low.
     - serious
     - The replica is 3/8 of M1. The pfet mirror uses 4 um by 2 um fingers, against 2 um by 0.5 um,
       which alone gave 1.8% sigma. The bias takes about 1.7 mA.
     - Row untrimmed_k_mismatch (sigma over mean of 30 samples at most 1/60, so 3 sigma within 5%) and
       the design run make mismatch-split.

   * - 33
     - Over the codes the core current moves by a factor of 1.6 while S21 moves about 1.5 dB, so a
       gain proportional to the current misses the transistors by more than 1 dB and a square-root
       law by up to 0.4 dB. A gain-settling check against the current's settling time cannot pass.
     - serious
     - The gain follows the current as I^n, with n fitted per corner on the schematic at codes 0
       and 15. The enable check compares the model's core current, not its gain, with the power-up
       run of the extracted macro.
     - Rows model_code_s21 (codes 0, 7 and 15, and iref 0.8 and 1.2 at the held code, against .sp
       on the extracted macro) and model_settle.
   * - 34
     - A 4-bit load trim cannot cover the spread of S21 in steps of 0.2 dB, and an off pfet leaves an
       R-C branch on d2.
     - serious
     - Rd0 and 31 equal poly units (0.35 by 9 um, 9.9 kohm at tt) in five binary groups on ltrim0 to
       ltrim4, each unit with its own pfet (1.5 um, about 2.3 kohm on at tt) at its vdd_core end,
       drawn and extracted with the off branches. Steps of 0.087 to 0.140 dB and a range of 3.35
       to 3.50 dB on the whole extracted macro (release run of signoff/lna.toml on commit 717db83).
     - Rows load_trim_step, load_trim_monotonic and load_trim_reach (bench load_trim at tt, ss_cold
       and ff_cold, iref 0.8 and 1.2, 27 C and 1.8 V), the fault load_unit_on_wrong_bit and
       tests/test_load_trim.py.
   * - 35
     - A detector read with the tone on alone is off by several dB, from the offset of its twin and
       the spread of its law's slope.
     - serious
     - Open. Its part, the RF detector, is not built yet.
     - None yet.
   * - 36
     - A gain trim read by whole-macro transients takes over an hour a code and cannot run in CI.
     - serious
     - Open. Its part, the composed gain-trim bench, is not built yet.
     - None yet.
   * - 37
     - With segments that only lower the gain, a typical part falls under the stretch row.
     - serious
     - Rd0 is 333 ohm at tt (5.73 by 4.6 um), so code 0 sits about 1.9 dB above the fixed 243 ohm load's
       gain at ff with passives low. The current-trim mode holds load code 15, which gives 15.37 dB
       at tt (release run on 717db83) against 15.31 dB with the fixed load (`signoff sim
       signoff/lna.toml s_params --corner tt` on 2314611), and the gain-trim target is 15.65 dB, the middle
       of the window that every corner reaches with 0.3 dB to spare.
     - Row load_trim_reach, the stretch row s21_stretch at the default code, and the package rows
       at load codes 0, 15 and 31 (note load_trim_range_package).
   * - 38
     - The met4 g1 straps doubled g1's wiring capacitance to 114.8 fF against a budget of 50 fF, which
       cost about 0.8 dB of S21 and 0.24 dB of NF.
     - serious
     - g1 runs on met5 straps fed by a via stack at each M1 group, with no met2 bus, at the same
       5.7 ohm. g1 reads 82.9 fF. The budget is out of reach at this resistance after three drawn
       attempts, because about 40 fF lies inside M1's groups and two minimum-width met5 straps add
       18.6 fF, so the figure stands on the pending list.
     - Rows s21 and nf (S21 15.14 to 15.35 dB and NF 2.85 to 2.78 dB at tt, 16.23 to 16.44 dB and
       3.33 to 3.26 dB at ss_hot, `signoff sim signoff/lna.toml s_params` and `noise` before and
       after the met5 straps), the README's figure from benches/net_capacitance.py, and the notes
       core_layout_g1_narrow_straps, core_layout_g1_met5_straps and core_layout_g1_wiring_budget.
   * - 39
     - The met3 hops of trim0 to trim2 break the kit's antenna ratio (1561, 1013 and 560 against
       400), and nothing checks antennas.
     - serious
     - Every trim line ends in the kit's diode beside its last switch in lna_bias, in the layout and
       the schematic.
     - `make antenna` in `make test` (zero violations in every cell and the macro), its planted case
       without the trim0 diode, and tests/test_antenna.py.
   * - 40
     - CI took twice the time reported on another machine.
     - minor
     - `make signoff` prints each configuration's time. The package bench runs one ngspice session
       of about a minute per corner, and its fault shorts the damper, which only package_zsupply
       needs to see.
     - The CI log of the closing run, quoted in the README.
   * - 41
     - In a package the macro is unstable: the vdd_core bondwire rings with 10 pF of undamped
       decoupling, and a shared ground makes K negative at every corner.
     - serious
     - Each supply has 42 MIM units (53 pF) in series with 16 poly units (6.4 ohm). The core's
       source bank and Ls return on their own pin vss_in. A hand deck with the same package on the
       extracted macro before the change (10 pF undamped on vdd_core, Ls on vss) gave K down to
       -29.6 at tt.
     - Rows package_k, package_delta, package_s11, package_s21 and package_nf at every corner.
   * - 42
     - No include could move port 2 off the board's ground, and the reference alone decided K.
     - serious
     - The decks put port 1 on rfgnd and port 2, the mixer load and the noise output on mixgnd.
       benches/board_ideal.inc ties both to ground, and benches/package.inc ties mixgnd to vss.
     - tests/test_package.py (the package include ties mixgnd to vss, and the decks name their
       references).
   * - 43
     - One shared inductance makes a separate input return either change nothing or pass by
       construction.
     - serious
     - The package model gives every bonded pin its own bondwire into a package ground, a shared
       path of 0.1 or 0.3 nH to the board, and coupling of 0 or 0.3 between neighbouring bondwires.
     - The package rows, with every case printed by the bench.
   * - 44
     - A shorted damper shows only at one frequency point of K.
     - serious
     - Row package_zsupply bounds the peak supply impedance at 1 nH to twice sqrt(L/C).
     - Fault core_damper_shorted of signoff/lna.toml, caught by package_zsupply (25.3 against 2 at
       tt in a copy, `signoff sim signoff/lna.toml package` on the patched macro).
   * - 45
     - Ls at 1.1 nH moves the replica's copy of its DC drop and breaks the untrimmed k.
     - serious
     - Ls stays 1.4 nH in every bench, and the package's ground path adds to it in the package rows.
     - Row untrimmed_k_process, unchanged.
   * - 46
     - A damper tuned to one bondwire fails at another.
     - serious
     - The bench trims once and steps supplies of 0.5, 1 and 3 nH, grounds of 0.1 and 0.3 nH and
       couplings of 0 and 0.3 by alterparam, and the damper sits at about 1.5 times sqrt(L/C) of 1 nH.
     - Row package_k, worst over the 12 cases.

The case S1 held for the plan, and for the first cut as well. With the replica at 1/4 of M1 and the
mirror at 2 um by 0.5 um, `make mismatch-split` over 60 seeds gave 1.45% sigma for M1 against M1B,
1.83% for the mirror and 0.36% for the DAC, so 2.37% for k and 7.1% at 3 sigma. After the fix the same
run gives 1.25%, 0.60% and 0.35%, so 1.34% for k, and the 30 samples of row untrimmed_k_mismatch give
1.27% (`signoff sim signoff/lna.toml trim --corner tt`).

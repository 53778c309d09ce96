# ZAPLIN trimmed 2.4 GHz LNA

This is a low-noise amplifier hard macro for the 2.40 to 2.48 GHz receiver of a wireless
microcontroller, on SKY130 (sky130A, nfet_01v8). It is an inductively degenerated cascode with a
series coil Lx between M1 and M2, a bias replica fed by a cascode mirror with a 4-bit trim DAC, and a
source follower that drives the 50 ohm mixer input. A pd pin powers it down. The circuits are
hand-written SPICE subcircuits in ip/, the layouts are Magic Tcl scripts in layout/, and the benches
are plain ngspice decks in benches/.

The macro you place is lna_macro, 406.8 um by 346.4 um. It holds the three drawn blocks, the MIM
capacitors, Rg, the load resistor Rd0 with its 5-bit load trim, the damped decoupling of both supplies and the wiring between them. The four coils are not drawn. They connect between
the macro's coil pins, and the cell lna (ip/lna.spice) shows how: Lg from gate_in to g1, Ls from s1
to vss_in, Lx from d1 to s2 and Ld from vdd_core to d2. Each is a lumped model with a Q of 10.

```
                Cin
 rfin ──────────┤├──┬──o gate_in ─Lg─ g1 o── M1 ──o d1 ─Lx─ s2 o── M2 ──o d2 ─Ld─ vdd_core
                    │                        │                         │
                    Rg                       o s1 ─Ls─ vss_in          ├── Rd0, load trim ── vdd_core
                    │                                                  │
                   vg1                                                 └── lna_sf ──┤├── rfout
                                                                        (M3, M4)    Cout
 iref, trim[3:0], pd ──> lna_bias ──> vg1 (replica M1B, M2B in lna_core), vg2, vsf
 ltrim[4:0] ──> load trim
```

Everything in the diagram but the four coils is drawn in lna_macro, and o marks a coil pin of the
macro. vdd_core, vdd, vss and vss_in are pins of the macro as well. vss_in is the input stage's own
ground, the ground end of Ls and the return of the replica's source bank, and in a package it needs
its own bondwire (see Package).

## Results

Every row of the LNA is simulated on the whole macro extracted by Magic (capacitance only), with the
lumped coils and M1's gate-resistance estimate outside it, and with the load trim at its default
code 15. The figures below come from the release runs of 2026-12-23: `signoff run
signoff/lna.toml --release` over the four corners, and the same for the four drawn cells' own
configurations (lna_core, lna_bias, lna_sf and lna_macro), all on commit 717db83. All five ended
with SIGNOFF PASS. doc/datasheet.rst gives every row at every corner.

| Row | Specification | tt | Worst | Worst at | Netlist | Bench |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, iref 0.8 to 1.2 | at least 11 dB | 15.38 to 15.39 dB | 15.04 dB | ff_cold | extracted macro | s_params |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -15.44 dB | -13.17 dB | ff_cold | extracted macro | s_params |
| Rollett K, 0.1 to 10 GHz | above 1 | 27.7 | 25.3 | ss_cold | extracted macro | s_params |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.978 | 0.978 | ff_cold | extracted macro | s_params |
| NF, 2.40 to 2.48 GHz | at most 4.5 dB | 2.80 dB | 3.28 dB | ss_hot | extracted macro | noise |
| Core current after trim, iref 0.8 to 1.2, 27 C | 3.84 to 4.16 mA | 3.980 to 4.007 mA | 4.035 mA | ss_cold | extracted macro | trim |
| Core current after trim, 10 mismatch samples | 3.84 to 4.16 mA | 3.950 to 4.054 mA | 4.054 mA | tt | extracted macro | trim |
| Supply current, vdd and vdd_core | at most 13 mA | 12.69 mA | | | extracted macro | power_up |
| Settling after pd falls, to 2% | at most 1 us | 531 ns | 596 ns | ss_cold | extracted macro | power_up |
| Gain, 2.44 GHz tone in transient | at least 11 dB | 15.36 dB | 15.03 dB | ff_cold | extracted macro | function |
| Supply current with pd high, own row pd_current | at most 1 uA | 1.9 nA | 5.6 nA | ss_hot | extracted macro | pd_current |
| The same at 85 C, 1.7 and 1.9 V, own row pd_current_hot | at most 1 uA | 24.3 to 32.3 nA | 178.7 nA | ff, 1.9 V | extracted macro | pd_current |
| IIP3, two-tone run of the model | at least -12 dBm | -4.57 dBm | -6.17 dBm | ss_hot | model, a1 and a3 from the schematic | linearity |
| Model S21 against .sp on the transistors | at most 0.5 dB | 0.013 dB | 0.024 dB | ss_cold | model against the extracted macro | linearity |
| Model S21 at codes 0, 7, 15 and iref 0.8, 1.2, own row model_code_s21 | at most 0.5 dB | 0.085 dB | 0.094 dB | ss_hot | model against the extracted macro | linearity |
| Model S21 at load codes 0, 15, 31, own row model_load_s21 | at most 0.5 dB | 0.062 dB | 0.081 dB | ss_cold | model against the extracted macro | linearity |
| Model S21 at 2.0 and 3.0 GHz, own row model_band | at most 1 dB | 0.039 dB | 0.065 dB | ss_hot | model against the extracted macro | linearity |
| Model input P1dB, own row model_p1db | at most 1 dB | 0.16 dB | 0.85 dB | ff_cold | model against the schematic sweep | linearity |
| Model settling after pd falls, own row model_settle | at most 10% | 0.22% | 0.46% | ff_cold | model against the extracted macro | linearity |
| Largest load-trim step, own row load_trim_step | at most 0.2 dB | 0.137 dB | 0.140 dB | ff_cold | extracted macro | load_trim |
| Smallest load-trim step, own row load_trim_monotonic | above 0 dB | 0.089 dB | 0.087 dB | ss_cold | extracted macro | load_trim |
| Margin of the 15.65 dB target, own row load_trim_reach | at least 0.3 dB | 1.60 dB | 0.45 dB | ff_cold | extracted macro | load_trim |
| S11 of the block row macro_s11 | at most -7 dB | -15.44 dB | -13.17 dB | ff_cold | extracted macro | macro_match |
| S11 of the block row core_s11 | at most -7 dB | -15.18 dB | -13.04 dB | ff_cold | extracted core | core_match |
| DAC step error, row dac_steps | at most 0.5 LSB | 0.29 LSB | 0.31 LSB | ff_cold | extracted bias | dac |
| S21 of the block row follower_s21 | at least 11 dB | 15.13 dB | 14.74 dB | ff_cold | extracted follower | follower_gain |

The load-trim rows run at 27 C and 1.8 V at tt, ss_cold and ff_cold, with iref 0.8 and 1.2.

NF is taken with a noiseless source resistor as F = 1 + inoise^2 / (4 k 290 K 50 ohm), because a
resistor's own temperature setting gives the wrong noise temperature in ngspice 45.

The stretch rows read S21 15.37 dB (at least 14 dB) and NF 2.80 dB (at most 3.5 dB) at tt. The own
rows of the bias read an untrimmed k of 1.004 to 1.011 over tt, ss_cold and ff_cold (0.99 to 1.03),
a mismatch spread of k of 1.37% sigma over 30 samples (at most 1.67%), and equal codes from the
production procedure and the plain-deck search.

The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -40 C) and ff_cold
(1.9 V, -40 C), with the passives high at the slow corners and low at the fast one. The crossings
between them are run outside CI with `make crossings` and recorded in doc/crossings.rst.

The linearity bench trims the schematic of the macro, sweeps one 2.44 GHz tone in six levels from
-40 dBm to 10 dB under the input 1 dB compression point (-15.1 dBm at tt, -17.1 dBm at ss_cold), and
fits a1, a3 and a5 to the fundamental. The swept schematic has one device a finger, because the
kit's body network is per instance (doc/notes/schematic_body_network.rst), and carries every
capacitance of the extracted macro on the level of the schematic that holds both its nets
(benches/wiring.py).

## Model

model/lna.sv is a real-number SystemVerilog model with the pins of lna, for a receiver's top-level
simulation. rfin carries the incident wave of the 50 ohm source (half its open-circuit voltage), so
rfout / rfin is S21. The core current follows iref, the code and the corner's untrimmed k, and
rises after pd falls with a fitted delay and time constant. The gain follows the current by a law
fitted at codes 0 and 15, the load code scales it by a law fitted at load codes 0, 15 and 31, a
resonator gives the band, and a tanh at the follower's sink current
gives the clip. The linearity bench fits every parameter on the schematic at each corner
(benches/model_fit.py), runs the model's self-checking testbench in Icarus with them, and checks the
model against the transistors in the rows model_s21, model_code_s21, model_load_s21, model_band,
model_p1db and model_settle. doc/datasheet.rst gives the equations, the parameters of each corner and what the
model leaves out.

## Drawn cells

| Cell | Area | Wiring capacitance | Layout |
|---|---|---|---|
| lna_core | 2,562 um2 (65.3 um by 39.2 um) | 439 fF | layout/lna_core.tcl, doc/lna_core.png |
| lna_bias | 32,849 um2 (309.8 um by 106.0 um) | 4,044 fF | layout/lna_bias.tcl, doc/lna_bias.png |
| lna_sf | 780 um2 (50.2 um by 15.6 um) | 141 fF | layout/lna_sf.tcl, doc/lna_sf.png |
| lna_macro | 140,902 um2 (406.8 um by 346.4 um) | 11,684 fF, the blocks' own included | layout/lna_macro.tcl, doc/lna_macro.png |

The areas and wiring capacitances are the figures of the release runs of the cells' own
configurations. The Magic run that draws lna_macro also writes its LEF abstract,
build/layout/lna_macro.lef, with every pin on its own metal at the macro's edge and obstruction
over the rest. The coil pins are the only pins with DIRECTION INOUT and USE ANALOG, and the
sign-off's lef check of signoff/lna_macro.toml compares the abstract with the layout. Every cell passes the kit's KLayout DRC deck and Magic's full rules with zero errors
and matches its schematic in LVS. In lna_core the replica M1B is spread through M1 in groups of 8 to
3 about the row's centre and M2B through M2 in groups of 4 to 3, with dummies at both ends of each
row, and every gate finger is contacted at both ends. Each M1 group takes g1 up its own via stack to
met5 straps over both gate ends. In
lna_bias the 25 reference devices and the 40 DAC units form one interleaved nfet array with dummies,
and each output of the pfet mirror is spread across its array. lna_sf places M3 (32 fingers of 5 um)
beside the sink M4 (50 fingers of 2 um, the width of the vsf diode's finger). Every trim line of
lna_bias ends in the kit's antenna diode beside its last switch.

In lna_macro the MIM capacitors are arrays of equal units, because the kit's generator draws at most
30 um by 30 um. Rg takes vg1 from M1B's gate bus on a wire that carries no current, and the
replica's source bank returns on its own met4 plate, which is the pin vss_in, so neither reference
sees the replica's 1.5 mA or the follower's return. The core's substrate ring meets the vss trunk at
its lower right corner. The decoupling fills a row above the capacitors: 42 MIM units on each supply
with a row of 16 poly units to a met5 vss bar along the top edge. The load trim sits above the follower: one row of
the 31 units between two dummies, each bit's units placed symmetrically about the row's middle, a
row of their pfet switches in one n-well above them, and the five inverters with their antenna
diodes at the row's right end. The bias nets are kept apart from the RF nets by
grounded met3 and met4 shields.

The kit's nfet model has no gate resistance and the extraction adds none, so the cell lna carries
M1's as an estimate: 5.7 ohm for the fingers, their poly contacts and the met5 straps with their via
stacks (`python3 benches/strap_resistance.py`). g1's wiring capacitance in the flat extraction of
lna_macro is 82.9 fF against a budget of 50 fF, of which 40 fF lies inside M1's groups (`make
layout`, `signoff extract signoff/lna_macro.toml lna_macro`, then `python3
benches/net_capacitance.py build/extracted/lna_macro.spice g1 --cell lna_macro`, on the commit that
drew the met5 straps, and 80.9 fF on commit 717db83). The met4 straps before them held 114.8 fF at the same 5.7 ohm, and
doc/notes/core_layout_g1_wiring_budget.rst gives both by neighbour net and why 50 fF is out of reach
at this resistance. M3's estimate (7 ohm) cannot sit inside the extracted macro. A schematic run with
and without it moves S21 by 0.01 dB and NF by 0.02 dB (doc/notes/follower_gate_resistance.rst).

## Antennas

The sign-off runs no antenna rules, so `make antenna` runs Magic's antennacheck with the kit's
technology on lna_core, lna_bias, lna_sf and lna_macro (layout/antenna.tcl), and
benches/antenna.py reads the logs. It fails on any violation, and when Magic cannot run or a log is
missing or cannot be read. Without protection the trim0 to trim2 lines broke the kit's ratio of 400
on metal3 (1561, 1013 and 560 in the macro, Magic's antennacheck on the GDS of commit 124fbfb). Each code line now ends in a diode, and every cell and the
macro read zero violations. The target also applies a patch that removes the trim0 diode to a copy and
requires the check to report it.

## Current density

DRC and LVS do not see current density, so `make current-density` checks every drawn path that
carries more than 0.29 mA against the kit's technology LEF limits at Tj = 90 C. It takes the branch
currents from an operating point after the trim at each corner (benches/branch_currents.sp), solves
the DC current flow of each net on a grid, feeds each finger strip its share and compares every metal
piece and via array with its limit at the corner that draws the most. li1 and licon have no limit in
the kit and are not checked. The check also prints the IR drop along the two sensed references: 0.000
mV from Rg's tap to M1B's gates, and 0.284 mV on average (0.330 mV at most) along the replica's
ground from its source bank to vss_in, the ground end of Ls, at 1.5 mA (`make current-density` on
the commit that follows vss_in in the check, 2026-12-23).

## Package

The benches of the specification drive the supply pins from ideal sources and tie vss, vss_in, the
ports and the mixer load to one ground. The bench package (benches/package.sp with
benches/package.inc) places the whole extracted macro in a package model at its pins instead:

| Element | Value |
|---|---|
| vdd and vdd_core | each from the board through its own bondwire, 0.5, 1 and 3 nH |
| vss and vss_in | each through its own 0.5 nH bondwire into the package ground |
| package ground | to the board's ground through a shared 0.1 or 0.3 nH |
| coupling | 0 or 0.3 between vss and vdd (bottom edge) and between vss_in and vdd_core (left edge) |
| port 1 | on the board's ground (rfgnd) |
| port 2, the mixer load, the noise output | on the macro's vss (mixgnd), because the mixer is on the same die |

The decks name the two references rfgnd and mixgnd. benches/board_ideal.inc ties both to node 0 for
the specification's benches, and benches/package.inc ties mixgnd to vss. Ls stays 1.4 nH, so the
package's ground path adds to it, and S21 in the package is about 2.6 dB under the ideal figure
(12.76 against 15.37 dB at tt at load code 15 in the release run of signoff/lna.toml on commit
717db83). The bench trims once and steps the 12 package cases at load codes 15, 0 and 31 by
alterparam in one ngspice session per corner.
Its own rows are package_k and package_delta (every case), package_zsupply (the supply impedance at 1
nH against sqrt(L/C) of the bondwire and the 53 pF on the pin) and package_s11, package_s21 and
package_nf (1 nH and 0.3 nH, both couplings).

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | antenna side, 50 ohm, AC coupled inside |
| rfout | output | to the mixer input (50 ohm and 0.3 pF), AC coupled inside, at the right edge |
| iref | input | reference current, 50 uA into the pin |
| trim0 to trim3 | input | trim code, trim3 the MSB, CMOS levels |
| pd | input | power-down, active high |
| vdd_core | supply | supply of the load Ld, Rd0 and the load trim, tied to vdd in the application and read by the trim |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | ground of the bias, the follower, the decoupling and the core's substrate ring |
| vss_in | ground | ground end of Ls and the replica's return, a pin at the left edge below s1 |
| ltrim0 to ltrim4 | input | load code, ltrim4 the MSB, CMOS levels, 15 in the current-trim mode |
| gate_in | coil | Lg's input end, at the junction of Cin and Rg |
| g1 | coil | Lg's gate end, M1's gate |
| s1 | coil | Ls's upper end, M1's source |
| d1, s2 | coil | the two ends of Lx, M1's drain and M2's source |
| d2 | coil | Ld's lower end, M2's drain, beside Rd0, the load units and the follower's gate |

The coil pins expect Lg 5.5 nH, Ls 1.4 nH, Lx 2.5 nH and Ld 8 nH, each with a Q of 10 at 2.44 GHz.

## Trim

The DAC scales the bias mirror from 0.80 to 1.28 of the reference in steps of 0.032. The production
procedure (trim/procedure.py) reads the vdd_core current at every code at 27 C and 1.8 V and takes
the code closest to 4 mA. It rejects the part when the current at that code is outside 3.84 to 4.16
mA, whatever the code, or when the readings do not move with the code (an open pin). The bench trim
(trim/tester.py) runs that procedure with ngspice as the tester, holds the code at the corner's own
supply and temperature, and repeats the search in a plain deck with benches/trim_search.inc to show
that both pick the same code. The bench trim_stuck runs the same tester at tt and iref 0.8 on a part
whose trim3 line is held low (tests/cases/trim/trim3_low.inc), so that no code reaches the window,
and the rows trim_stuck_rejected and trim_stuck_search_rejected require both searches to reject it.

## Load trim

Rd0 (5.73 by 4.6 um of res_high_po, 333 ohm at tt) and 31 equal units (0.35 by 9 um, 9.9
kohm at tt) sit across Ld. ltrim0 to ltrim4 switch the units in binary groups of 1, 2, 4, 8 and 16,
each unit through its own pfet at its vdd_core end, so the load code is the number of units on and
S21 falls by 0.087 to 0.140 dB a code. Code 15 gives 15.37 dB at tt, against 15.31 dB with the
fixed load of earlier releases, and every row of the specification is signed there. These figures
come from the release run of signoff/lna.toml on commit 717db83, and the fixed load's from
`signoff sim signoff/lna.toml s_params --corner tt` on commit 2314611. A receiver that calibrates its gain through its
own signal chain, or the gain trim of a later release, steps the code towards the target S21 of
15.65 dB at 27 C and 1.8 V.

The bench load_trim (benches/load_trim.sp with benches/load_trim.py) runs the current trim, then
steps the load code by alterparam in one ngspice session on the whole extracted macro and reads S21
at 2.44 GHz. Its own rows, at 27 C and 1.8 V at tt, ss_cold and ff_cold and at iref 0.8 and 1.2,
are load_trim_step (at most 0.2 dB between adjacent codes), load_trim_monotonic (every step above
0 dB) and load_trim_reach (the target at least 0.3 dB inside S21 at codes 0 and 31). The package
bench runs its stability, band and noise cases at codes 15, 0 and 31.

## Running

You need these tools on PATH, with the sky130A kit under $PDK_ROOT:

- `signoff`, the sign-off command of this project. It judges every row of the specification at every
  corner. Only a run whose last line is SIGNOFF PASS is signed off.
- ngspice 45 with libngspice (/usr/local/lib/libngspice.so).
- Magic 8.3 (the layout scripts and the extraction), netgen and KLayout (DRC and LVS in sign-off).
- Icarus Verilog 13 (iverilog and vvp) for the real-number model and its testbench.
- Python 3 with scikit-rf, NumPy, SciPy, matplotlib and pytest, and the klayout module.

Two commands set up and run everything:

| Command | What it does |
|---|---|
| `make` | draws the layouts and the macro's LEF, then runs every bench at tt and prints its rows |
| `make test` | runs the unit tests and the model testbench, draws the layouts, checks their current density and their antennas, writes the macro's wiring for the block configurations, then runs `signoff run` on the five configurations of signoff/ and prints the time of each |

CI runs .ci/run, which installs make, patch and the Python packages and calls `make test`. All five
configurations end with SIGNOFF PASS, and so do their release runs. Four planted circuit faults in
signoff/lna.toml are caught there (a half-width vsf mirror device in the bias schematic by
model_s21, Rd0 wired to vss in the macro's schematic and layout by the power-down current, the
vdd_core damping units shorted in the macro's schematic and layout by package_zsupply, and one unit
of ltrim4's group switched by ltrim3 in the macro's schematic and layout by load_trim_monotonic). Three layout
faults are caught as well: M1B's gates on g1's via stacks by LVS of lna_core, a single cut on the vg1
stub of lna_bias by the current-density check, and the trim0 antenna diode removed from lna_bias by
`make antenna`. signoff/pending lists the open items, each with its reason.

In a fresh clone of commit 9455b06 on this 8-core machine, with a copy of the lock beside it and
an empty HOME, .ci/run took 29 min 13 s, of which `make test` took 1,750 s. The unit tests took
122 s. `make signoff` prints each configuration's time: signoff/lna.toml 1,087 s (620 s of rows, of
which the package bench now steps three load codes and the load_trim bench all 32, and 466 s for its
four planted circuit faults), lna_core 18 s, lna_bias 274 s (236 s for its planted fault, which
reruns the current-density check in a copy), lna_sf 13 s and lna_macro 53 s. Before the load trim,
the clone of commit fee7de4 took 25 min 22 s, that of 6f18d79 24 min 47 s, and that of b13712c
34 min 11 s, until the trim tester stopped repeating the plain-deck search on mismatch samples (no
row reads that repeat) and `make current-density` ran its four corners side by side.

Design runs outside CI:

| Command | What it does |
|---|---|
| `make crossings` | runs five benches at the five crossings of the corners (doc/crossings.rst) |
| `make layout-png` | draws the pictures of the layouts in doc/ |
| `make lx-sweep` | sweeps Lx from 0 to 15 nH at tt (doc/lx_sweep.rst) |
| `make mismatch-split` | splits the untrimmed current spread into DAC, mirror and replica over 60 seeds |
| `make two-tone` | two-tone IIP3 on the schematic at ss_cold (CORNER=...) against the model's |
| `make datasheet` | bias sweeps at the four corners, then the datasheet's plots and table |
| `make noise-budget` | noise of the extracted macro by part at tt and ss_hot (doc/noise_budget.rst) |

## Documents

- doc/datasheet.rst: the user guide, with every row at every corner and the main curves.
- doc/design_review.rst: findings of the plan's review and what covers each.
- doc/lx_sweep.rst: the choice of the interstage coil.
- doc/crossings.rst: the rows at the crossings of the corners.
- doc/noise_budget.rst: the noise budget by part, written by `make noise-budget`.
- doc/notes/: design failures met on the way, with cause and fix.

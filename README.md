# ZAPLIN trimmed 2.4 GHz LNA

This is a low-noise amplifier hard macro for the 2.40 to 2.48 GHz receiver of a wireless
microcontroller, on SKY130 (sky130A, nfet_01v8). It is an inductively degenerated cascode with a
series coil Lx between M1 and M2, a bias replica fed by a cascode mirror with a 4-bit trim DAC, and a
source follower that drives the 50 ohm mixer input. A pd pin powers it down. The circuits are
hand-written SPICE subcircuits in ip/, and the benches are plain ngspice decks in benches/.

```
            Cin   Lg                       Ld || Rd
 rfin ──┤├──┬──OOO── M1 ──OOO Lx── M2 ──┬──OOO── vdd_core
            │        │ Ls              │
           Rg       OOO               d2 ──> lna_sf (M3 follower, M4 sink) ── Cout ──> rfout
            │        │
           vg1      vss
            │
 iref, trim[3:0], pd ──> lna_bias ──> replica M1B, M2B in lna_core ──> vg1, vg2, vsf
```

## Results

lna_core and lna_bias are drawn in Magic and simulated from their extracted layouts (capacitance
only), with the coils, the MIM capacitors, Rg, Rd and the top-level wires from the schematic of the
top cell. lna_sf is not drawn and is simulated from its schematic. Every figure below comes from the
release run of 2026-12-22 on commit c32777c, `signoff run signoff/lna.toml --release` over the four
corners, except the two block rows, which come from the same run of signoff/lna_core.toml and
signoff/lna_bias.toml. All three ended with SIGNOFF PASS. doc/datasheet.rst gives every row at every
corner.

| Row | Specification | tt | Worst | Worst at | Netlist | Bench |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, iref 0.8 and 1.2 | at least 11 dB | 15.32 dB | 15.30 dB | ff_cold | extracted core and bias | s_params |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -13.39 dB | -11.53 dB | ff_cold | extracted core and bias | s_params |
| Rollett K, 0.1 to 10 GHz | above 1 | 22.9 | 20.3 | ss_cold | extracted core and bias | s_params |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.978 | 0.979 | ff_cold | extracted core and bias | s_params |
| NF, 2.40 to 2.48 GHz | at most 4.5 dB | 2.73 dB | 3.18 dB | ss_hot | extracted core and bias | noise |
| Core current after trim, iref 0.8 to 1.2, 27 C | 3.84 to 4.16 mA | 3.980 to 4.007 mA | 4.035 mA | ss_cold | extracted core and bias | trim |
| Core current after trim, 10 mismatch samples | 3.84 to 4.16 mA | 3.931 to 4.060 mA | 3.931 mA | tt | extracted core and bias | trim |
| Supply current, vdd and vdd_core | at most 13 mA | 12.71 mA | | | extracted core and bias | power_up |
| Settling after pd falls, to 2% | at most 1 us | 522 ns | 584 ns | ss_cold | extracted core and bias | power_up |
| Gain, 2.44 GHz tone in transient | at least 11 dB | 15.30 dB | 15.29 dB | ff_cold | extracted core and bias | function |
| S11 of the block row core_s11 | at most -7 dB | | -11.55 dB | ff_cold | extracted core | core_match |
| DAC step error, row dac_steps | at most 0.5 LSB | 0.29 LSB | 0.31 LSB | ff_cold | extracted bias | dac |
| IIP3, two-tone run of the model | at least -12 dBm | -3.69 dBm | -5.23 dBm | ss_cold | model, a1 and a3 from the schematic | linearity |
| Model S21 against .sp on the transistors | at most 0.5 dB | 0.028 dB | 0.047 dB | ss_cold | model against extracted core and bias | linearity |

NF is taken with a noiseless source resistor as F = 1 + inoise^2 / (4 k 290 K 50 ohm), because a
resistor's own temperature setting gives the wrong noise temperature in ngspice 45.

The stretch rows read S21 15.30 dB (at least 14 dB) and NF 2.73 dB (at most 3.5 dB) at tt. The own
rows of the bias read an untrimmed k of 1.004 to 1.011 over tt, ss_cold and ff_cold (0.99 to 1.03),
a mismatch spread of k of 1.28% sigma over 30 samples (at most 1.67%), and equal codes from the
production procedure and the plain-deck search. The sign-off tool marks every row of
signoff/lna.toml as met on the schematic, because lna_sf has no layout.

The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -40 C) and ff_cold
(1.9 V, -40 C), with the passives high at the slow corners and low at the fast one. The crossings
between them are run outside CI with `make crossings` and recorded in doc/crossings.rst.

The linearity bench trims the schematic, sweeps one 2.44 GHz tone in six levels from -40 dBm to
10 dB under the input 1 dB compression point (-15.0 dBm at tt, -16.8 dBm at ss_cold), fits a1, a3
and a5 to the fundamental and runs the real-number model (model/lna.sv) in Icarus for a two-tone
IIP3 and its S21. The schematic of the drawn blocks carries one device a finger and their extracted
wiring, because the kit's body network is per instance (doc/notes/schematic_body_network.rst).

## Drawn blocks

| Block | Area | Wiring capacitance | Layout |
|---|---|---|---|
| lna_core | 2,562 um2 (65.3 um by 39.2 um) | 374 fF | layout/lna_core.tcl, doc/lna_core.png |
| lna_bias | 32,849 um2 (309.6 um by 106.1 um) | 4,042 fF | layout/lna_bias.tcl, doc/lna_bias.png |

The figures are from `signoff run signoff/lna_core.toml` and `signoff run signoff/lna_bias.toml`.
Both blocks pass the kit's KLayout DRC deck and Magic's full rules with zero errors and match their
schematics in LVS. In lna_core the replica M1B is spread through M1 in groups of 8 to 3 about the
row's centre and M2B through M2 in groups of 4 to 3, with dummies at both ends of each row, and every
gate finger is contacted at both ends. In lna_bias the 25 reference devices and the 40 DAC units
form one interleaved nfet array with dummies, and each output of the pfet mirror is spread across
its array. The kit's nfet model has no gate resistance, so the top cell carries the gate resistance
of M1 (4.2 ohm) and M3 (16.7 ohm), computed from the drawn fingers, as estimates.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | antenna side, 50 ohm, AC coupled inside |
| rfout | output | to the mixer input (50 ohm and 0.3 pF), AC coupled inside |
| iref | input | reference current, 50 uA into the pin |
| trim0 to trim3 | input | trim code, trim3 the MSB, CMOS levels |
| pd | input | power-down, active high |
| vdd_core | supply | supply of the load Ld and Rd, tied to vdd in the application and read by the trim |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | |

## Trim

The DAC scales the bias mirror from 0.80 to 1.28 of the reference in steps of 0.032. The production
procedure (trim/procedure.py) reads the vdd_core current at every code at 27 C and 1.8 V and takes
the code closest to 4 mA. It rejects a part whose best code is still outside 4 mA within 4%, and a
part whose readings show an open pin. The bench trim (trim/tester.py) runs that procedure with
ngspice as the tester, holds the code at the corner's own supply and temperature, and repeats the
search in a plain deck with benches/trim_search.inc to show that both pick the same code.

## Running

You need these tools on PATH, with the sky130A kit under $PDK_ROOT:

- `signoff`, the sign-off command of this project. It judges every row of the specification at every
  corner. Only a run whose last line is SIGNOFF PASS is signed off.
- ngspice 45 with libngspice (/usr/local/lib/libngspice.so).
- Magic 8.3 (the layout scripts and the extraction), netgen and KLayout (DRC and LVS in sign-off).
- Icarus Verilog 13 (iverilog and vvp) for the real-number model and its testbench.
- Python 3 with scikit-rf, NumPy, matplotlib and pytest.

Two commands set up and run everything:

| Command | What it does |
|---|---|
| `make` | draws the layouts, then runs every bench at tt and prints its rows |
| `make test` | runs the unit tests and the model testbench, draws the layouts, then runs `signoff run` on signoff/lna.toml, signoff/lna_core.toml and signoff/lna_bias.toml |

CI runs .ci/run, which installs the Python packages and calls `make test`. All three configurations
end with SIGNOFF PASS, and so do their release runs. Two planted circuit faults in signoff/lna.toml
are caught there (a half-width vsf mirror device in the bias schematic by model_s21, Rd wired to vss
by the supply current), and one layout fault in signoff/lna_core.toml by LVS. signoff/pending holds
one item of the project's own, the untrimmed k at two crossings of the corners, which no row of the
specification depends on (doc/notes/crossing_replica_source_corner.rst).

In a fresh clone of commit e08ba1e on 8 cores, with an empty HOME, .ci/run took 10 min 12 s, of
which `make test` took 607 s: the unit tests 35 s, the model testbench and the layouts a few seconds,
signoff/lna.toml about 520 s (387 s of rows, where the trim bench with its mismatch samples and the
linearity bench at 210 to 220 s of CPU a corner are most of it, and 133 s for the two planted
faults), and the two block configurations about 50 s together.

Design runs outside CI:

| Command | What it does |
|---|---|
| `make crossings` | runs five benches at the five crossings of the corners (doc/crossings.rst) |
| `make layout-png` | draws the pictures of the layouts in doc/ |
| `make lx-sweep` | sweeps Lx from 0 to 15 nH at tt (doc/lx_sweep.rst) |
| `make mismatch-split` | splits the untrimmed current spread into DAC, mirror and replica over 60 seeds |
| `make two-tone` | two-tone IIP3 on the schematic at ss_cold (CORNER=...) against the model's |
| `make datasheet` | bias sweeps at the four corners, then the datasheet's plots and table |

## Documents

- doc/datasheet.rst: the user guide, with every row at every corner and the main curves.
- doc/design_review.rst: findings of the plan's review and what covers each.
- doc/lx_sweep.rst: the choice of the interstage coil.
- doc/crossings.rst: the rows at the crossings of the corners.
- doc/notes/: design failures met on the way, with cause and fix.

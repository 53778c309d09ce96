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

## Results at tt

Figures from the schematic with estimated wire loads, at 27 C and 1.8 V, after the production trim.
Each comes from `signoff sim signoff/lna.toml BENCH --corner tt`, which `make` runs for every bench.

| Row | Specification | tt | Bench |
|---|---|---|---|
| S21 at 2.44 GHz, iref 0.8 and 1.2 | at least 11 dB | 15.47 to 15.49 dB | s_params |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -11.95 dB | s_params |
| Rollett K, 0.1 to 10 GHz | above 1 | 24.4 | s_params |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.977 | s_params |
| NF, 2.40 to 2.48 GHz | at most 4.5 dB | 2.85 dB | noise |
| Core current after trim, iref 0.8 to 1.2 | 3.84 to 4.16 mA | 4.008 to 4.038 mA | trim |
| Core current after trim, 10 mismatch samples | 3.84 to 4.16 mA | 3.934 to 4.073 mA | trim |
| Supply current, vdd and vdd_core | at most 13 mA | 12.25 mA | power_up |
| Settling after pd falls, to 2% | at most 1 us | 497 ns | power_up |
| Gain, 2.44 GHz tone in transient | at least 11 dB | 15.46 dB | function |
| IIP3 | at least -12 dBm | not measured | linearity, not built |
| Model S21 against the transistors | within 0.5 dB | not measured | model, not built |

The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -40 C) and ff_cold
(1.9 V, -40 C), with the passives high at the slow corners and low at the fast one. `make test` runs
all of them.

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
- Python 3 with scikit-rf, NumPy and pytest (matplotlib only for the design plots).

Two commands set up and run everything:

| Command | What it does |
|---|---|
| `make` | runs every bench at tt and prints its rows |
| `make test` | runs the unit tests, then `signoff run signoff/lna.toml` at every corner |

CI runs .ci/run, which installs the Python packages and calls `make test`. The last `make test`
ends with SIGNOFF OPEN, because the items in signoff/pending are not built yet: the linearity bench
and IIP3, the real-number model, the layouts of lna_core and lna_bias, the planted faults, the
crossing runs and the datasheet. Until they are, this IP is not signed off.

Design runs outside CI:

| Command | What it does |
|---|---|
| `make lx-sweep` | sweeps Lx from 0 to 15 nH at tt (doc/lx_sweep.rst) |
| `make mismatch-split` | splits the untrimmed current spread into DAC, mirror and replica over 60 seeds |

## Documents

- doc/design_review.rst: findings of the plan's review and what covers each.
- doc/lx_sweep.rst: the choice of the interstage coil.
- doc/notes/: design failures met on the way, with cause and fix.

ZAPLIN trimmed 2.4 GHz LNA
==========================

The ZAPLIN LNA is the first amplifier of a 2.40 to 2.48 GHz receiver on SKY130. It takes the
50 ohm antenna signal and drives the mixer input (50 ohm in parallel with 0.3 pF) through an
on-chip MIM capacitor. The core is an inductively degenerated cascode of nfet_01v8 devices with a
series coil Lx between M1 and M2, which resonates the capacitance of the cascode node. A source
follower buffers the tuned load. A cascode mirror with a 4-bit trim DAC biases the core, and the
core current is trimmed to 4 mA once in production. The macro lna_macro holds the three blocks,
the MIM capacitors, Rg, the load Rd0 with its 5-bit trim, the damped decoupling of both supplies and the wiring, and every coil is
a lumped model with a Q of 10, placed outside it between the macro's coil pins. The macro is stable
in a package with its own decoupling alone.

At every corner you get at least 15.0 dB of S21 at 2.44 GHz after trim, an NF of 3.3 dB or less
and an IIP3 of -6.2 dBm or more from the model, from 12.7 mA of supply current at tt, with the load
trim at its default code. These and every figure below come from the release runs of 2026-12-23 on
the whole extracted macro (`signoff run signoff/lna.toml --release` and the same for lna_core,
lna_bias, lna_sf and lna_macro, all on commit 717db83), unless a figure names another run.

Pins
----

The macro is 406.8 um by 346.4 um (140,906 um2). Its pins are listed below in the order of the
cell lna, which is the macro with its four coils, followed by the coil pins of the macro.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - antenna side, 50 ohm, AC coupled inside (Cin, 5 pF)
   * - rfout
     - output
     - to the mixer input (50 ohm in parallel with 0.3 pF), AC coupled inside (Cout, 3.2 pF)
   * - iref
     - input
     - reference current, 50 uA into the pin, within 20% untrimmed
   * - trim0 to trim3
     - input
     - trim code, trim3 the MSB, static 1.8 V CMOS levels
   * - pd
     - input
     - power-down, active high, 1.8 V CMOS
   * - vdd_core
     - supply
     - supply of Ld, Rd0 and the load trim only, tied to vdd in the application and read by the trim
   * - vdd
     - supply
     - 1.7 to 1.9 V, bias and follower
   * - vss
     - ground
     - ground of the bias, the follower, the decoupling and the core's substrate ring
   * - vss_in
     - ground
     - the input stage's own ground, the ground end of Ls and the replica's return
   * - ltrim0 to ltrim4
     - input
     - load code, ltrim4 the MSB, static 1.8 V CMOS levels, 15 in the current-trim mode
   * - gate_in
     - coil
     - Lg's input end, at the junction of Cin and Rg
   * - g1
     - coil
     - Lg's gate end, M1's gate
   * - s1
     - coil
     - Ls's upper end, M1's source
   * - d1, s2
     - coil
     - the two ends of Lx, M1's drain and M2's source
   * - d2
     - coil
     - Ld's lower end, M2's drain, Rd0, the load units and the follower's gate

The coils are not drawn. Connect them between the coil pins as in ip/lna.spice:

.. list-table::
   :header-rows: 1

   * - Coil
     - From
     - To
     - Inductance
   * - Lg
     - gate_in
     - g1
     - 5.5 nH
   * - Ls
     - s1
     - vss_in
     - 1.4 nH
   * - Lx
     - d1
     - s2
     - 2.5 nH
   * - Ld
     - vdd_core
     - d2
     - 8 nH

Every figure of this datasheet takes each coil with a Q of 10 at 2.44 GHz, as a series resistance
that is the same at DC. The kit's nfet has no gate resistance, so the cell lna also places M1's
estimate (5.7 ohm) in series with Lg.

.. figure:: lna_macro.png

   The drawn macro. lna_core sits at the left edge beside the coil pins, lna_bias takes the right,
   Cin, Cout and the vg2 bypass lie at the left and in the middle, and the decoupling of vdd_core
   and vdd fills the top with its damping resistors along the top edge.

Operation
---------

Tie vdd_core to vdd, feed 50 uA into iref and hold pd low. The core then draws the trimmed 4 mA
through Ld, and the follower (7.5 mA) and the bias draw the remaining 8.7 mA at tt. The input is
matched to 50 ohm over the band (S11 of -13.1 dB or less at every corner), and the output drives
the mixer input directly.

Power-down
~~~~~~~~~~

Drive pd high to power the LNA down. The bias mirror, the DAC and the cascode bias are switched
off and vg1, vg2 and vsf are pulled to vss, so the core and the follower draw only leakage. The iref
pin is not released. A switch in lna_bias takes the reference current to vss, so the pin keeps
sinking the full current at a few millivolts and the reference stays at a defined operating point.
You must switch the reference source off together with pd to save its current as well.

The table gives the supply current of vdd and vdd_core together and the voltage of the iref pin
with pd high, at the trimmed code. The iref pin sinks 50 uA at every point in the table. The own
rows pd_current (every corner) and pd_current_hot (85 C with vdd at 1.7 and 1.9 V, on the tt, ss
and ff processes) bound the supply current at 1 uA. The worst case is the fast process at 85 C and
1.9 V, where the supplies draw 178.7 nA, against 50.7 nA on commit f5a5a46 before the load trim
added its switches and inverters on vdd_core.

.. list-table::
   :header-rows: 1

   * - Process
     - vdd
     - Temperature
     - Supply current
     - iref voltage
   * - tt
     - 1.8 V
     - 27 C
     - 1.88 nA
     - 9.6 mV
   * - ss
     - 1.7 V
     - -40 C
     - 0.45 nA
     - 9.1 mV
   * - ff
     - 1.9 V
     - -40 C
     - 0.86 nA
     - 6.4 mV
   * - tt
     - 1.7 V
     - 85 C
     - 24.3 nA
     - 11.6 mV
   * - tt
     - 1.9 V
     - 85 C
     - 32.3 nA
     - 10.6 mV
   * - ss
     - 1.7 V
     - 85 C
     - 5.56 nA
     - 13.0 mV
   * - ss
     - 1.9 V
     - 85 C
     - 7.13 nA
     - 11.7 mV
   * - ff
     - 1.7 V
     - 85 C
     - 125.5 nA
     - 10.7 mV
   * - ff
     - 1.9 V
     - 85 C
     - 178.7 nA
     - 9.9 mV

The supply currents come from the release run of signoff/lna.toml on commit 717db83, at load code
15. The iref voltages come from `signoff sim signoff/lna.toml pd_current --corner CORNER` on commit
f5a5a46, before the load trim, whose lines do not touch the iref path, run once for each of tt,
ss_hot, ss_cold and ff_cold. Each run also simulated the two
85 C points of pd_current_hot on its corner's process, and the ss points at 85 C were the same from
ss_hot and ss_cold, so the row now runs them from ss_hot alone. With the reference 20% high, the pin sinks 60 uA at 15.6 mV at ss_hot (the same
command with `--at iref_scale=1.2`).

When pd falls, the core current settles within 2% of its final value in 596 ns or less at every
corner, mostly set by the Rg node at the input and by vg2.

Trim procedure
~~~~~~~~~~~~~~

The DAC scales the mirror ratio from 0.80 to 1.28 of the reference in steps of 0.032. Trim each part
once at 27 C and 1.8 V with trim/procedure.py:

1. Step the code from 0 to 15 and read the vdd_core current at each code.
2. Take the code whose current is closest to 4 mA, the lower code on a tie.
3. Reject the part if that current is outside 3.84 to 4.16 mA, or if the readings do not move with
   the code (an open pin).
4. Store the code and hold it over supply and temperature.

The untrimmed current sits 1% above 4 mA at the nominal reference, so a reference error of 20% in
either direction is trimmed within the DAC's range. Core current against code, temperature and
supply is plotted below.

Load trim
~~~~~~~~~

The load across Ld is Rd0 (333 ohm at tt) in parallel with 31 equal poly units of 9.9 kohm, each
switched at its vdd_core end by its own pfet of about 2.3 kohm. ltrim0 to ltrim4 switch the units
in binary groups of 1, 2, 4, 8 and 16, so the load code is the number of units that are on, and S21
falls at every step of the code. An off unit is no open circuit: its node keeps about 1.5 fF, so at
2.44 GHz an off unit still loads d2 a little, and the figures below include it.

Hold the load code at 15 (ltrim0 to ltrim3 high, ltrim4 low) in the current-trim mode. Code 15
reproduces S21 of the fixed 243 ohm load of earlier releases at tt within 0.1 dB, and every row of
this datasheet is signed there. A receiver that calibrates its gain through its own signal chain can
step the code. The gain trim of a later release, which reads S21 with an on-chip detector, will step
it towards a fixed target of 15.65 dB at 27 C and 1.8 V. That target lies in the middle of the
window that every process and passive corner reaches with 0.3 dB to spare at both ends of the code.

The bench load_trim runs the current trim at 27 C and 1.8 V, then steps the load code from 0 to 31
by alterparam in one ngspice session and reads S21 at 2.44 GHz on the whole extracted macro. Its
rows are load_trim_step (the largest fall between adjacent codes, at most 0.2 dB),
load_trim_monotonic (the smallest fall, above 0 dB) and load_trim_reach (S21 at code 0 at least
0.3 dB above the target and at code 31 at least 0.3 dB below it, the smaller margin given). The
corner names give the process and the passives, and every run is at 27 C and 1.8 V:

.. list-table::
   :header-rows: 1

   * - Corner, reference
     - S21, code 0
     - S21, code 15
     - S21, code 31
     - Largest step
     - Smallest step
     - Reach
   * - tt, iref x0.8
     - 17.25 dB
     - 15.39 dB
     - 13.85 dB
     - 0.137 dB
     - 0.089 dB
     - 1.60 dB
   * - tt, iref x1.2
     - 17.25 dB
     - 15.38 dB
     - 13.84 dB
     - 0.137 dB
     - 0.089 dB
     - 1.60 dB
   * - ss_cold, iref x0.8
     - 18.54 dB
     - 16.70 dB
     - 15.19 dB
     - 0.135 dB
     - 0.087 dB
     - 0.46 dB
   * - ss_cold, iref x1.2
     - 18.54 dB
     - 16.70 dB
     - 15.19 dB
     - 0.136 dB
     - 0.087 dB
     - 0.46 dB
   * - ff_cold, iref x0.8
     - 16.14 dB
     - 14.25 dB
     - 12.66 dB
     - 0.139 dB
     - 0.091 dB
     - 0.49 dB
   * - ff_cold, iref x1.2
     - 16.10 dB
     - 14.20 dB
     - 12.60 dB
     - 0.140 dB
     - 0.092 dB
     - 0.45 dB

.. figure:: datasheet_load_trim.png

   S21 at 2.44 GHz against the load code after the current trim, at 27 C and 1.8 V.

Linearity
~~~~~~~~~

The linearity bench trims the schematic, sweeps a single 2.44 GHz tone from -40 dBm in six levels that
stay 10 dB or more under the input 1 dB compression point, and fits a1, a3 and a5 to the
fundamental, with x the open-circuit voltage of the 50 ohm source. The fit is complex, so a3 keeps
the size of its AM-PM part. IIP3 then comes from a two-tone run of the model at 2.440 and
2.441 GHz. The swept schematic has one device a finger and carries the capacitances of the
extracted macro, each placed on the level of the schematic that holds both of its nets, so the
sweep and the extracted macro agree within 0.06 dB in S21.

The cubic leaves out two things. Second-order terms are not in it, and in a two-tone test a
second-order product that the bias network or the tuned load turns back into the band adds to the
third-order product. It also has no memory. Each level of the sweep is read after 8 ns, so slow
shifts of the bias under a large signal (the Rg node and the follower sink) are not in a1 and a3.
Over the six swept levels the fit lies within 0.0002 dB of the swept points at every corner, and
its fifth-order term is at most 0.08 of the third-order term at the top level. A two-tone run on the
schematic transistors at ss_cold, -30 dBm a tone and 10 MHz apart (`make two-tone`, run by hand on
the netlists of commit c32777c, before the macro was drawn), gave IIP3 -5.57 dBm against the
model's -5.23 dBm, so the model read 0.34 dB high there. The input 1 dB compression point is
-15.1 dBm at tt and -17.1 dBm at ss_cold, where the follower clips. No maximum input power is
characterised. The drain of M2 swings above vdd through Ld under a large input, so check the device
voltages against the 1.8 V rating of nfet_01v8 before you apply in-band signals near or above the
input 1 dB compression point.

Supplies, ground and package
----------------------------

The specification's rows drive vdd and vdd_core from ideal sources and tie vss, vss_in, the RF
source and the mixer to one ground. On a die in a package the macro has neither, so it carries its
own damped decoupling and gives the input stage its own ground pin:

- Each of vdd and vdd_core has 42 MIM units of 25 um (53 pF) in series with 16 poly resistor units
  in parallel (6.4 ohm, about 1.5 times sqrt(L/C) of a 1 nH bondwire and the 53 pF). No other
  decoupling is needed on the die for the LNA.
- vss_in carries the ground end of Ls and the return of the replica's source bank. The follower,
  the bias and the decoupling return on vss. Give each its own bondwire.
- Ls stays 1.4 nH. The bondwire of vss_in and the shared ground path of the package add to it, so
  S21 in a package is about 2.6 dB under the ideal figure (12.76 against 15.37 dB at tt, load code 15). Do not shorten Ls to make up for it,
  because the replica's source bank copies the DC drop of the 1.4 nH coil.

The bench package (benches/package.sp with benches/package.inc) places the whole extracted macro in
this package model after the trim, and steps the 12 cases of the model at load codes 15, 0 and 31 by
alterparam in one ngspice session per corner:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - vdd and vdd_core
     - each from the board through its own bondwire, 0.5, 1 and 3 nH
   * - vss and vss_in
     - each through its own 0.5 nH bondwire into the package ground
   * - package ground
     - to the board's ground, the RF source's reference, through 0.1 or 0.3 nH
   * - coupling
     - 0 or 0.3 between the bondwires of vss and vdd, and of vss_in and vdd_core
   * - mixer and port 2
     - on the macro's vss, because the mixer is on the same die

The rows take K and abs(delta) from 0.1 to 10 GHz (200 points a decade from 0.3 to 3 GHz) over
every case and load code, S11, S21 and NF at 1 nH and 0.3 nH with both couplings at the three load
codes, and the peak supply impedance of each supply pin at 1 nH against sqrt(L/C) of the bondwire
and the pin's 53 pF (4.34 ohm), at load code 15:

.. list-table::
   :header-rows: 1

   * - Corner
     - K, least
     - abs(delta), most
     - Supply peak over sqrt(L/C)
     - S11
     - S21
     - NF
   * - tt
     - 1.62
     - 0.977
     - 1.69
     - -18.3 dB
     - 11.43 dB
     - 3.57 dB
   * - ss_hot
     - 1.61
     - 0.976
     - 1.71
     - -18.9 dB
     - 12.27 dB
     - 4.09 dB
   * - ss_cold
     - 1.42
     - 0.976
     - 1.68
     - -17.7 dB
     - 12.57 dB
     - 2.90 dB
   * - ff_cold
     - 1.37
     - 0.978
     - 1.89
     - -14.5 dB
     - 11.07 dB
     - 2.81 dB

The limits are K above 1, abs(delta) below 1, a peak of at most 2 (a supply resonance Q of at most
2), S11 at most -7 dB, S21 at least 11 dB and NF at most 4.5 dB. The least K falls at load code 0, where the
gain is highest, and the least S21 and the most NF at code 31. Code 31 at ff_cold (11.07 dB) is the
closest to a limit, although no trim takes a fast part there. At load code 15 the package gives
12.53 dB at ff_cold and 3.96 dB of NF at ss_hot. The least K lies near the supply
resonance at 0.5 to 0.6 GHz or, with coupling, near 1 to 2 GHz. With 10 pF of undamped decoupling on
vdd_core, none on vdd and Ls on vss, a hand deck with the same package gave K down to -29.6 at tt.

.. figure:: datasheet_package.png

   Rollett K and Edwards' mu from 0.1 to 10 GHz on the ideal supplies and in the package case with
   the least K at each corner.

Model
-----

model/lna.sv is a real-number SystemVerilog model of the LNA with the pins of lna, in its order,
for receiver simulations and long records. It stands in for the macro with its four coils.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Meaning
   * - rfin
     - real
     - incident wave of the 50 ohm antenna source, V
   * - rfout
     - real
     - voltage across the mixer input (50 ohm in parallel with 0.3 pF), V
   * - iref
     - real
     - current into the pin, A
   * - trim0 to trim3, pd, ltrim0 to ltrim4
     - logic
     - as on the macro
   * - vdd_core, vdd, vss
     - real
     - supply voltages, V

Drive rfin with the voltage that the antenna's 50 ohm source puts across a matched 50 ohm load,
which is half its open-circuit voltage. rfout / rfin is then S21, and the available power is
rfin^2 / (2 x 50 ohm). A top level that drives rfin with the open-circuit voltage reads S21 6 dB
high and IIP3 6 dB low. The model samples rfin every 10 ps (the parameter STEP), so keep what you
drive on rfin below 50 GHz.

The model follows the circuit:

- The core current is I = k x 4 mA x (iref / 50 uA) x (0.80 + 0.032 code), with k the corner's
  untrimmed k at its supply and temperature.
- After pd falls, I stays at zero for the delay td, then rises with the time constant tau, so it
  is within 2% at td + tau ln 50. A change of code or iref while the LNA runs moves I with tau.
- The small-signal gain follows the current as g = G (I / Iref)^n. A gain proportional to the
  current would miss the transistors by more than 1 dB over the codes.
- The band of the tuned load is one resonator at f0 with a quality factor Q, scaled to unit gain at
  2.44 GHz. It acts ahead of the non-linearity, so a blocker out of band is attenuated before it
  compresses the model.
- The follower clips when its output current reaches its sink current Isink, at Vclip = Isink x
  48.7 ohm (the mixer input at 2.44 GHz). The output is Vclip tanh(u / Vclip), where u is the core's
  g v + a3' v^3 on the band-filtered input v. a3' is chosen so that the third-order term of the
  whole is a3 g / G, and IIP3 stays the same over the codes.
- The load code c on ltrim0 to ltrim4 scales the gain by (1 + s x 15) / (1 + s x c), where s is
  the conductance of one load unit over that of the code-0 load. The band keeps its Q at every
  code, and IIP3 referred to the input stays the same.
- pd high, an unknown pd, trim or ltrim bit, or vdd or vdd_core under 1.6 V gives rfout = 0 at once.

Every parameter comes from the linearity bench at each corner, on the schematic with the macro's
wiring: G and a3 from the staircase fit, Iref and Isink from an operating point at the trim code, k
and n from the current and .sp S21 at codes 0 and 15, s from .sp S21 at load codes 0, 15 and 31, f0
and Q from .sp S21 at 2.0, 2.44 and 3.0 GHz, and td and tau from the 50% time and the 2% settling time of a power-up transient. The
bench writes them to fit.json in its run folder (model_k_untrimmed and so on), and you pass them to
the model as its parameters. k is read at the corner's own supply and temperature, so it differs
from the untrimmed k of the trim, which is read at 27 C and 1.8 V. The release run gave:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Name in lna.sv
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - k
     - K_UNTRIMMED
     - 1.0011
     - 1.0066
     - 0.9869
     - 0.9941
   * - Iref
     - CURRENT_REF
     - 3.980 mA
     - 3.995 mA
     - 3.922 mA
     - 3.954 mA
   * - G
     - GAIN_REF
     - 15.36 dB
     - 16.45 dB
     - 16.91 dB
     - 15.02 dB
   * - n
     - GAIN_EXPONENT
     - 0.347
     - 0.366
     - 0.327
     - 0.313
   * - a3
     - A3
     - -224 /V2
     - -367 /V2
     - -346 /V2
     - -197 /V2
   * - Vclip
     - CLIP_V
     - 0.333 V
     - 0.320 V
     - 0.304 V
     - 0.358 V
   * - f0
     - BAND_HZ
     - 2.375 GHz
     - 2.427 GHz
     - 2.401 GHz
     - 2.338 GHz
   * - Q
     - BAND_Q
     - 1.41
     - 1.49
     - 1.47
     - 1.40
   * - s
     - LOAD_STEP
     - 0.0155
     - 0.0149
     - 0.0152
     - 0.0164
   * - td
     - ENABLE_DELAY
     - 401 ns
     - 411 ns
     - 450 ns
     - 400 ns
   * - tau
     - ENABLE_TAU
     - 32.9 ns
     - 40.8 ns
     - 37.1 ns
     - 25.6 ns

G is given in dB (20 log10 of GAIN_REF), and a3 refers to rfin. The parameters are rounded here,
and fit.json holds them in full. The resonator's Q near 1.4 comes from the input match and the
tuned load together, which the band's single resonator stands for.

The same bench checks the model against the transistors at every corner. The rows are given in
the table of electrical characteristics:

.. list-table::
   :header-rows: 1

   * - Row
     - Check
     - Limit
     - Worst
   * - model_s21
     - S21 at the trim code against .sp on the extracted macro
     - 0.5 dB
     - 0.024 dB (ss_cold)
   * - model_code_s21
     - S21 at codes 0, 7 and 15, and at iref 0.8 and 1.2 with the extracted macro's code, against
       .sp on the extracted macro
     - 0.5 dB
     - 0.094 dB (ss_hot)
   * - model_load_s21
     - S21 at load codes 0, 15 and 31 at the extracted macro's code, against .sp on the extracted
       macro
     - 0.5 dB
     - 0.081 dB (ss_cold)
   * - model_band
     - S21 at 2.0 and 3.0 GHz against .sp on the extracted macro
     - 1 dB
     - 0.065 dB (ss_hot)
   * - model_p1db
     - input 1 dB compression point against the transistors' sweep
     - 1 dB
     - 0.85 dB (ff_cold)
   * - model_settle
     - core current within 2% after pd falls, against the power-up run of the extracted macro
     - 10%
     - 0.46% (ff_cold)

The fit is made on the schematic and checked on the extracted macro, so these rows compare two
different netlists. Only model_p1db compares the model with the schematic that it was fitted on.

The model leaves out noise, the input match (S11), the output match (S22) and the reverse path.
Its supply pins only switch it off, so it has no supply or temperature dependence within a corner,
and its parameters are those of one corner. The band is one resonator, checked at 2.0 and 3.0 GHz
only. The rise after pd falls is a delay and one pole fitted at 50% and 98%, so the shape between
them is approximate. Second-order products and the slow bias shifts under a large signal are left
out, as in the fit. In a two-tone run at -60 dBm a tone the model reads IIP3 within 0.05 dB of its
formula.

model/lna_tb.sv is a self-checking testbench of the model. It checks the two-tone IIP3 against
the formula, the small-signal gain and the gain at codes 0, 7 and 15 and at both reference errors
against the equations, the sign of a3 from the phase of the third-order product, the band edges
against the resonator, the settling time against td + tau ln 50, compression at the clip, and zero
output with pd high and without vdd_core. `make model-check` runs it in Icarus at two parameter
sets.

Noise
-----

NF is 2.80 dB at tt and 3.28 dB at ss_hot, the worst corner, over 2.40 to 2.48 GHz. The table
splits F - 1 by part at 2.48 GHz, where F is worst over the band, on the whole extracted macro after
the trim. M1, Lg and M1's gate resistance take two thirds of it. The resistive parts that a design
change could remove (M1's gate resistance, Rd and the bias devices) take about a quarter at tt.

.. list-table::
   :header-rows: 1

   * - Part
     - Share at tt
     - F - 1 at tt
     - F - 1 at ss_hot
   * - M1
     - 31.7%
     - 0.299
     - 0.410
   * - Lg
     - 20.0%
     - 0.182
     - 0.216
   * - M1's gate resistance
     - 13.5%
     - 0.123
     - 0.146
   * - M2
     - 9.7%
     - 0.091
     - 0.148
   * - Rd
     - 9.1%
     - 0.086
     - 0.087
   * - bias devices (lna_bias and the replica)
     - 4.5%
     - 0.040
     - 0.029
   * - follower (M3 and M4)
     - 3.6%
     - 0.033
     - 0.034
   * - Ls
     - 3.3%
     - 0.029
     - 0.036
   * - Ld
     - 1.8%
     - 0.016
     - 0.019
   * - Lx
     - 1.5%
     - 0.014
     - 0.017
   * - Rg
     - 1.4%
     - 0.013
     - 0.013
   * - total
     - 100%
     - 0.927
     - 1.155

The shares are of the output noise power at 2.44 GHz. The figures come from `make noise-budget` on
commit e584114, before the met5 g1 straps lowered NF by about 0.07 dB, and its totals reproduce the
noise bench's NF of that commit within 0.005 dB at both corners.
noise_budget.rst gives the budget at 2.44 GHz as well and says how the parts are found.

Output match and isolation
--------------------------

The follower drives the mixer input as a voltage source of about 14 ohm, so the output is not
matched to 50 ohm. If you place a filter or a switch between the LNA and the mixer, design it for
this source. The s_params bench prints the worst S22 over 2.40 to 2.48 GHz and the worst S12 from
0.1 to 10 GHz. They are not rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - S22, worst over 2.40 to 2.48 GHz
     - S12, worst over 0.1 to 10 GHz
   * - tt
     - -3.46 dB (2.40 GHz)
     - -48.2 dB (6.3 GHz)
   * - ss_hot
     - -4.10 dB (2.40 GHz)
     - -49.2 dB (6.0 GHz)
   * - ss_cold
     - -3.54 dB (2.40 GHz)
     - -49.1 dB (6.0 GHz)
   * - ff_cold
     - -2.48 dB (2.40 GHz)
     - -50.2 dB (6.6 GHz)

These are the figures of the release run at the nominal reference. At iref 0.8 and 1.2 they move
by less than 0.02 dB in S22 and 0.3 dB in S12.

Layout views
------------

`make layout` writes the GDS of every drawn block to build/layout/. The Magic run that draws
lna_macro also writes its LEF abstract, build/layout/lna_macro.lef, from the drawn cell and the
port labels of its pins. The abstract contains the macro's size (406.76 um by 346.405 um), every pin
as a rectangle on its own metal at the macro's edge, and obstruction on li1 and met1 to met5 over
the rest of the macro, cut back from each pin by the layer's spacing. No route can cross the macro
on any layer.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer and edge
     - DIRECTION
     - USE
   * - rfin
     - met4, bottom
     - INPUT
     - ANALOG
   * - rfout
     - met4, right
     - OUTPUT
     - ANALOG
   * - iref
     - met2, bottom
     - INPUT
     - ANALOG
   * - trim0 to trim3, pd
     - met2, bottom
     - INPUT
     - SIGNAL
   * - vdd
     - met5, bottom
     - INOUT
     - POWER
   * - vdd_core
     - met4, left
     - INOUT
     - POWER
   * - vss
     - met5, bottom
     - INOUT
     - GROUND
   * - vss_in
     - met4, left (below s1)
     - INOUT
     - GROUND
   * - gate_in, g1
     - met4, left
     - INOUT
     - ANALOG
   * - s1, d1, s2, d2
     - met3, left
     - INOUT
     - ANALOG

The coil pins are the only pins with DIRECTION INOUT and USE ANALOG. LEF cannot name the coil
that joins two of them, so connect the coils by their pin pairs: Lg from gate_in to g1, Ls from s1
to vss_in, Lx from d1 to s2 and Ld from vdd_core to d2. vss_in and vss are joined only through the
substrate inside the macro, so give each its own bondwire. The lef check of `signoff run signoff/lna_macro.toml` compares the abstract with the
layout, and its release run ended with SIGNOFF PASS on commit 86d8155.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows at every corner. The
corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -40 C) and ff_cold (1.9 V,
-40 C), with the passives high at the slow corners and low at the fast one. A cell holds the worst
figure at that corner over the reference errors (iref 0.8 and 1.2) and mismatch samples that the row
asks for, and "not run" where the row does not ask for that corner. The rows of the LNA simulate
the whole macro from its extracted layout (capacitance only) with the lumped coils and M1's gate
resistance estimate outside it, and IIP3 comes from the model. The block rows core_s11, dac_steps
and follower_s21 extract their own block and take the rest from the schematics, with the macro's
wiring on its ports. The release run still ran pd_current_hot at ss_cold, whose points at 85 C are
those of ss_hot.

.. include:: datasheet_table.rst

Typical curves
--------------

Every plot names the run that made it in its footnote.

.. figure:: datasheet_sparams.png

   S21, S11 and NF against frequency at the four corners.

.. figure:: datasheet_stability.png

   Rollett K, abs(delta) and Edwards' mu from 0.1 to 10 GHz. The least margin is at 0.1 GHz, where
   Cin and Cout reflect nearly all the power.

.. figure:: datasheet_linearity.png

   Output power against available input power at one tone, with the fitted fundamental, the a1 term
   and the model's third-order product extended to IIP3, and the 1 dB compression point.

.. figure:: datasheet_bias.png

   Core current against trim code at 27 C and 1.8 V, and with the code held, against temperature and
   supply.

.. figure:: datasheet_power_up.png

   Core current after pd falls.

Verification
------------

`make test` runs the unit tests, the model testbench in Icarus, the current-density check of the
drawn paths, Magic's antenna check of every drawn cell and the macro, and `signoff run` on the five
configurations of signoff/. The lef check of signoff/lna_macro.toml compares the macro's LEF with
its layout. Four planted circuit faults are checked there: a half-width vsf mirror device in the
bias schematic must fail model_s21, Rd0 wired to vss in the macro's schematic and layout must fail
the power-down current, the vdd_core damping resistors shorted in the macro's schematic and layout
must fail package_zsupply, and one unit of ltrim4's group switched by ltrim3 in the macro's
schematic and layout must fail load_trim_monotonic. Three layout faults are checked as well: M1B's gates on g1's via stacks must
fail LVS of lna_core, a single cut on the vg1 stub of lna_bias must fail the current-density check,
and lna_bias without the trim0 antenna diode must fail `make antenna`. Every trim line ends in the
kit's antenna diode beside its last switch, and every load-trim line beside its inverter. The crossings of the corners are
run with `make crossings` and recorded in crossings.rst.

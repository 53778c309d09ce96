ZAPLIN trimmed 2.4 GHz LNA
==========================

The ZAPLIN LNA is the first amplifier of a 2.40 to 2.48 GHz receiver on SKY130. It takes the
50 ohm antenna signal and drives the mixer input (50 ohm in parallel with 0.3 pF) through an
on-chip MIM capacitor. The core is an inductively degenerated cascode of nfet_01v8 devices with a
series coil Lx between M1 and M2, which resonates the capacitance of the cascode node. A source
follower buffers the tuned load. A cascode mirror with a 4-bit trim DAC biases the core, and the
core current is trimmed to 4 mA once in production. The macro lna_macro holds the three blocks,
the MIM capacitors, Rg, Rd and the wiring, and every coil is a lumped model with a Q of 10, placed
outside it between the macro's coil pins.

At every corner you get at least 14.8 dB of S21 at 2.44 GHz after trim, an NF of 3.4 dB or less
and an IIP3 of -5.3 dBm or more, from 12.7 mA of supply current at tt. These and every figure
below come from the release runs of 2026-12-23 on the whole extracted macro
(`signoff run signoff/lna.toml --release` and the same for lna_core, lna_bias, lna_sf and
lna_macro, on commit 43f41fc), unless a figure names another run.

Pins
----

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
     - to the mixer input, AC coupled inside (Cout, 3.2 pF)
   * - iref
     - input
     - reference current, 50 uA into the pin, within 20% untrimmed
   * - trim0 to trim3
     - input
     - trim code, trim3 the MSB, static CMOS levels
   * - pd
     - input
     - power-down, active high
   * - vdd_core
     - supply
     - supply of the load Ld and Rd, tied to vdd in the application and read by the trim
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - ground
     -

Operation
---------

Tie vdd_core to vdd, feed 50 uA into iref and hold pd low. The core then draws the trimmed 4 mA
through Ld, and the follower (7.5 mA) and the bias draw the remaining 8.7 mA at tt. The input is
matched to 50 ohm over the band (S11 of -11.7 dB or less at every corner), and the output drives
the mixer input directly.

Power-down
~~~~~~~~~~

Drive pd high to power the LNA down. The bias mirror, the DAC and the follower sink are switched
off, and iref keeps a path to vss, so the reference source needs no other switch. The supplies
then draw less than 3 nA (2.5 nA at ss_hot). When pd falls, the core current settles within 2%
of its final value in 597 ns or less at every corner, mostly set by the Rg node at the input and
by vg2.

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

Linearity and the model
~~~~~~~~~~~~~~~~~~~~~~~

model/lna.sv is a real-number SystemVerilog model of the LNA for long records (full-band linearity,
spectra, receiver simulations). It computes rfout = a1 x + a3 x^3, with x the open-circuit voltage of
the 50 ohm source, and gives zero output while pd is high. Its parameters A1 and A3 come from the
linearity bench at each corner (fit.json in the run folder). S21 is 2 v(rfout) / x, so 20 log10(2 a1)
is the small-signal S21, and available input power is x^2 / (8 x 50 ohm).

The linearity bench trims the schematic, sweeps a single 2.44 GHz tone from -40 dBm in six levels that
stay 10 dB or more under the input 1 dB compression point, and fits a1, a3 and a5 to the
fundamental. The fit is complex, so a3 keeps the size of its AM-PM part. IIP3 then comes from a
two-tone run of the model at 2.440 and 2.441 GHz, and the model's S21 at -40 dBm is compared with
.sp on the extracted macro. The swept schematic has one device a finger and carries the
capacitances of the extracted macro, each placed on the level of the schematic that holds both of
its nets, so the sweep and the extracted macro agree within 0.06 dB in S21.

The cubic model leaves out two things. Second-order terms are not in it, and in a two-tone test a
second-order product that the bias network or the tuned load turns back into the band adds to the
third-order product. It also has no memory. Each level of the sweep is read after 8 ns, so slow
shifts of the bias under a large signal (the Rg node and the follower sink) are not in a1 and a3.
Over the six swept levels the fit lies within 0.0002 dB of the swept points at every corner, and
its fifth-order term is at most 0.08 of the third-order term at the top level. A two-tone run on the
schematic transistors at ss_cold, -30 dBm a tone and 10 MHz apart (`make two-tone`, run by hand on
the netlists of commit c32777c, before the macro was drawn), gave IIP3 -5.57 dBm against the
model's -5.23 dBm, so the model read 0.34 dB high there. The 1 dB compression
point is reported apart, because the follower clips when its output current reaches its bias, and a
clip is no cubic.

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
wiring on its ports.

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
drawn paths and `signoff run` on the five configurations of signoff/. Two planted circuit faults
are checked there: a half-width vsf mirror device in the bias schematic must fail model_s21, and Rd
wired to vss in the macro's schematic and layout must fail the supply current. Two layout faults
are checked as well: M1B's gate via on g1 must fail LVS of lna_core, and a single cut on the vg1
stub of lna_bias must fail the current-density check. The crossings of the corners are
run with `make crossings` and recorded in crossings.rst.

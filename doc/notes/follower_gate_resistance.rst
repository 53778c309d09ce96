Follower gate resistance
========================

M3, the follower device of lna_sf, has 32 fingers of 5 um at l = 0.15 um. A poly bar
runs along the fingers at each end, with two rows of contacts over every finger, and
1.06 um wide met1 bars over the poly bars join the gate to a column at the d2 port.
The kit's nfet model has no gate resistance, the extraction adds none, and no resistor
may sit inside the extracted macro. The estimate is therefore only used to bound what it
moves, in the schematic runs below.

Estimate
--------

Poly is 48 ohm per square. The contact and metal figures are those of the kit's Magic
technology file (poly contact 152 ohm, mcon 9.3 ohm, via1 4.5 ohm, via2 3.41 ohm) and
technology LEF (met1 0.125 ohm per square).

.. list-table::
   :header-rows: 1

   * - Part
     - Arithmetic
     - Resistance (ohm)
   * - Fingers
     - 48 x 5 / 0.15 = 1.6 kohm a finger, R/12 when contacted at both ends, 32 in parallel
     - 4.17
   * - Contacts
     - 161 ohm for the first row and 197 ohm for the second (36 ohm of bar between them) in
       parallel, plus 43 ohm of poly to the channel, is 132 ohm an end and 66 ohm a finger
     - 2.06
   * - met1 bars
     - 14.9 um by 1.06 um tapped along its length (R/3) and 0.9 um of lead, two bars in
       parallel
     - 0.34
   * - Column, via arrays and met3 port
     - 36 via1 and 18 via2 cuts, 1.2 um of column each way
     - 0.39
   * - Total
     -
     - 6.96

The fingers alone give 4.2 ohm. The poly contacts add half as much again, because each
finger end has only the contacts that fit above it. The runs take 7.0 ohm.

Bound
-----

The figures come from a copy of the project without build/, in which the instance of
lna_sf in ip/lna_macro.spice takes its gate from d2 through the estimate::

    xsf d2_gate sf_out vsf vdd vss lna_sf
    rg_m3 d2 d2_gate 7.0

From the copy's root, each of these ran once with the resistor and once without it,
at tt and at ss_hot::

    signoff sim signoff/lna.toml s_params --corner tt --schematic
    signoff sim signoff/lna.toml noise --corner tt --schematic

S21 is at 2.44 GHz with the reference current at its nominal value (trim code 6 at
both corners). NF is the worst over 2.40 to 2.48 GHz. Every block is simulated from its
schematic, without the macro's wiring.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 without (dB)
     - S21 with (dB)
     - Change (dB)
     - NF without (dB)
     - NF with (dB)
     - Change (dB)
   * - tt
     - 15.295
     - 15.284
     - -0.011
     - 2.735
     - 2.760
     - +0.025
   * - ss_hot
     - 16.232
     - 16.220
     - -0.012
     - 3.073
     - 3.094
     - +0.022

The estimate costs about 0.01 dB of S21 and 0.02 dB of NF. The NF change is close to
the resistor's own thermal noise at d2, behind the 14 dB from the source to d2
(7 / (50 x 25) of the source's noise, 0.024 dB), so it grows in proportion, and twice
the estimate would move NF by about 0.05 dB. The follower therefore keeps its 5 um
fingers, and the top cell carries no resistor for M3.

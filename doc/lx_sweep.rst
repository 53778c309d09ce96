Interstage coil
===============

Lx sits in series between the drain of M1 and the source of M2. It resonates the capacitance of the
cascode node near the band, so less of M1's signal current is lost to that node, and it keeps the
noise of M2 away from the input. The design uses Lx = 2.5 nH.

Sweep
-----

`make lx-sweep` runs benches/design/lx_sweep.sp at tt (schematic, 27 C, 1.8 V) with the trim applied,
for Lx from 0 to 15 nH, and writes doc/lx_sweep.csv and doc/lx_sweep.png (doc/plot_lx_sweep.py).
Both files are generated and are committed as written. The figures below come from that run on the
current netlist.

.. list-table::
   :header-rows: 1

   * - Lx (nH)
     - S21 at 2.44 GHz (dB)
     - S11, worst in band (dB)
     - NF, worst in band (dB)
   * - 0
     - 14.35
     - -14.8
     - 3.07
   * - 2
     - 15.37
     - -13.3
     - 2.87
   * - 2.5
     - 15.47
     - -11.9
     - 2.85
   * - 3
     - 15.48
     - -10.4
     - 2.84
   * - 5
     - 14.75
     - -6.6
     - 2.93
   * - 10
     - 10.68
     - -4.4
     - 3.90

.. image:: lx_sweep.png

Choice
------

Gain peaks near 3 nH and the noise figure is lowest there as well, but the two optima are flat, and
from 2.5 to 3 nH they move by less than 0.02 dB. The input match moves much faster, because the
cascode node reflects through the Miller capacitance of M1 into the input. S11 loses 1.5 dB from 2.5
to 3 nH and crosses the -7 dB limit of the specification between 4 and 5 nH. Lx = 2.5 nH therefore takes
the gain and noise figure within 0.02 dB of their optima and keeps S11 near -12 dB at tt, which
leaves margin for ff_cold, where the match is worst (-9.97 dB in the full `signoff run` of `make test`).

The reference paper "Analysis and design of a V-band low-noise amplifier in 90 nm CMOS for 60 GHz
applications", section 2.3, finds the same shape: gain rises a little with the interstage inductor and
then falls, and the gain optimum lies below the noise optimum, so the inductor is chosen between them,
on the gain side. In this design both optima lie near 3 nH on the sweep's 1 nH grid, and the choice
moves below them for the input match instead.

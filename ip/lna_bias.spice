* LNA bias generator

.subckt lna_bias iref trim0 trim1 trim2 trim3 pd vg1 vg2 vsf vdd vss

* Invert pd
xinv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, near minimum
xinv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate, near minimum

* Take iref into the reference diodes
* A reference diode is five fingers and a DAC unit four fingers of the same 1 um by 4 um,
* so the 1.25 ratio holds finger for finger. Drawn widths of 2.5 and 2 um would miss it by
* 2 to 4% in the kit models, which give narrow fingers a width-dependent threshold.
xref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref7 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref8 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref9 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref10 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref11 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref12 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref13 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref14 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref15 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref16 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref17 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref18 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref19 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref20 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref21 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref22 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref23 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref24 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units
xref25 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five unit fingers, 1.25 DAC units

* Park iref in power-down
xpd_ref iref pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes 60 uA at about 15 mV

* Mirror into the DAC
* A unit of four 1 by 4 um fingers (16 um2) holds the code-0 and code-15 ratios to about
* 0.3% sigma at tt_mm. L=4 also keeps the ratio within about 2% while the DAC drains,
* which follow vdd minus the pfet Vsg, fall to 0.44 V at ss_cold against 0.72 V on the
* reference diodes.

* Fixed units
xdac_fix_1 dac_fix_1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_1 pmir pd_b dac_fix_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_2 dac_fix_2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_2 pmir pd_b dac_fix_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_3 dac_fix_3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_3 pmir pd_b dac_fix_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_4 dac_fix_4 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_4 pmir pd_b dac_fix_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_5 dac_fix_5 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_5 pmir pd_b dac_fix_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_6 dac_fix_6 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_6 pmir pd_b dac_fix_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_7 dac_fix_7 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_7 pmir pd_b dac_fix_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_8 dac_fix_8 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_8 pmir pd_b dac_fix_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_9 dac_fix_9 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_9 pmir pd_b dac_fix_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_10 dac_fix_10 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_10 pmir pd_b dac_fix_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_11 dac_fix_11 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_11 pmir pd_b dac_fix_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_12 dac_fix_12 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_12 pmir pd_b dac_fix_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_13 dac_fix_13 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_13 pmir pd_b dac_fix_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_14 dac_fix_14 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_14 pmir pd_b dac_fix_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_15 dac_fix_15 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_15 pmir pd_b dac_fix_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_16 dac_fix_16 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_16 pmir pd_b dac_fix_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_17 dac_fix_17 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_17 pmir pd_b dac_fix_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_18 dac_fix_18 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_18 pmir pd_b dac_fix_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_19 dac_fix_19 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_19 pmir pd_b dac_fix_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_20 dac_fix_20 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_20 pmir pd_b dac_fix_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_21 dac_fix_21 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_21 pmir pd_b dac_fix_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_22 dac_fix_22 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_22 pmir pd_b dac_fix_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_23 dac_fix_23 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_23 pmir pd_b dac_fix_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_24 dac_fix_24 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_24 pmir pd_b dac_fix_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_fix_25 dac_fix_25 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_fix_25 pmir pd_b dac_fix_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA

* Bit 0, 1 unit
xdac_b0_1 dac_b0_1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b0_1 pmir trim0 dac_b0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA

* Bit 1, 2 units
xdac_b1_1 dac_b1_1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b1_1 pmir trim1 dac_b1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b1_2 dac_b1_2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b1_2 pmir trim1 dac_b1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA

* Bit 2, 4 units
xdac_b2_1 dac_b2_1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b2_1 pmir trim2 dac_b2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b2_2 dac_b2_2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b2_2 pmir trim2 dac_b2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b2_3 dac_b2_3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b2_3 pmir trim2 dac_b2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b2_4 dac_b2_4 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b2_4 pmir trim2 dac_b2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA

* Bit 3, 8 units
xdac_b3_1 dac_b3_1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b3_1 pmir trim3 dac_b3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b3_2 dac_b3_2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b3_2 pmir trim3 dac_b3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b3_3 dac_b3_3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b3_3 pmir trim3 dac_b3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b3_4 dac_b3_4 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b3_4 pmir trim3 dac_b3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b3_5 dac_b3_5 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b3_5 pmir trim3 dac_b3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b3_6 dac_b3_6 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b3_6 pmir trim3 dac_b3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b3_7 dac_b3_7 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b3_7 pmir trim3 dac_b3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA
xdac_b3_8 dac_b3_8 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ unit, 16 um2 for matching
xsw_b3_8 pmir trim3 dac_b3_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, mV drop at 2.5 uA

* Protect the code lines from antenna charge
* In the macro each code line reaches its switch gates on a long met3 bus, and a diode
* beside the last switch takes the charge while the bus is etched (kit ratio 400).
xant_trim0 vss trim0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ ratio 1561 without, one gate
xant_trim1 vss trim1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ ratio 1013 without, two gates
xant_trim2 vss trim2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ ratio 560 without, four gates
xant_trim3 vss trim3 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 $ ratio 296 without, kept like the others

* Bias the pfet cascodes
* pcas_top sits IxRx (about 0.33 V) below vdd and the replica copies the cascode Vsg,
* so every mirror device runs at a Vsd of IxRx.
xix pcas iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ about 21 uA from the reference diodes
xrx vdd pcas_top vss sky130_fd_pr__res_high_po w=1.41 l=66.73 $ 15.6 kohm, 0.33 V at 21 uA
xrep pcas pcas pcas_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger at the cascode current density

* Take the DAC current
* Fingers of 20 by 2 um hold the mirror ratio to about 0.6% sigma at tt_mm, against 1.8% at
* 2 by 0.5 um, which alone would spend most of the 5% budget for the untrimmed current.
* Every branch uses the same finger, so the narrow-width threshold cancels in the ratios,
* and the wide fingers keep the extracted netlist short. The long fingers raise Vsg, so the
* DAC drains sit near 0.44 V at ss_cold.
xpm_in src_in pmir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ about 25 uA per finger once trimmed
* The mirror devices run in triode, so their ratio follows the cascode sources. At L=0.15 the
* cascodes' DIBL moved those sources apart as the code raised the current, and the DAC steps
* were 0.85 LSB off at ff_cold. L=0.5 holds the steps within 0.36 LSB at every corner.
xpc_in pmir pcas src_in vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, L=0.5 against DIBL

* Drive vg1
xpm_vg1 src_vg1 pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1220 l=2 nf=61 ad=176.9 as=182.6 pd=1237.7 ps=1277.7 $ 61 fingers against 2 centre k near 1.01
xpc_vg1 vg1 pcas src_vg1 vdd sky130_fd_pr__pfet_01v8 w=620 l=0.5 nf=31 ad=92.8 as=92.8 pd=649.3 ps=649.3 $ cascode, same current density

* Drive vsf
xpm_vsf src_vsf pmir vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 $ 6 fingers, 150 uA
xpc_vsf vsf pcas src_vsf vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ cascode, same current density
xsf_diode vsf vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/50 of the follower sink, 75 uA/um

* Generate vg2
* No cascode on this branch because vg2 comes within 0.45 V of vdd at ss_cold.
xpm_vg2 vg2 pmir vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7 $ 5 fingers, 125 uA
* r2 sets d1. At 3.3 kohm M1 came near triode at ff_cold, where its current no longer followed the replica's.
xr2 vg2 vg2_base vss sky130_fd_pr__res_high_po w=1.41 l=16 $ 3.8 kohm, 0.47 V at 125 uA
xg2_diode vg2_base vg2_base vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 6.25 uA/um and 10 um fingers as M1

* Clamp in power-down
xpd_mir pmir pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the mirror gates to vdd
xpd_cas pcas pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the cascode gates to vdd
xpd_vg2 vg2 pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the 5 pF bypass
xpd_vg1 vg1 pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges vg1
xpd_vsf vsf pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges vsf

* Hold vg1 at vss until vg2 is up
* M2B cannot sink current while vg2 is low, so a free vg1 runs up towards vdd, overcharges
* the M1 gate and the core current overshoots several times over.
xdet_load vg2_low pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one mirror finger, 25 uA
xdet vg2_low vg2 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ takes 25 uA at vg2 of about 0.85 V
xdet_pd vg2_low pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only
xhold_vg1 vg1 vg2_low vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ holds 1.5 mA below 0.1 V

.ends lna_bias

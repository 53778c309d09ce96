* LNA output follower

.subckt lna_sf d2 out vsf vdd vss

* Follower, 32 fingers of 5 um
* 7.5 mA gives about 14 ohm out into the 50 ohm mixer load. The extraction carries no gate
* resistance, so the fingers are kept short: contacted at both ends they give about 7 ohm with
* contacts and straps, which moves S21 and NF by a few hundredths of a dB.
* One instance a finger, as drawn, because the kit's nfet has a body network in every instance.
xm3_1 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_2 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_3 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_4 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_5 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_6 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_7 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_8 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_9 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_10 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_11 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_12 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_13 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_14 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_15 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_16 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_17 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_18 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_19 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_20 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_21 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_22 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_23 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_24 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_25 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_26 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_27 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_28 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_29 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_30 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_31 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66
xm3_32 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.87 pd=5.33 ps=5.66

* Sink, 50 fingers at the 2 um width of the vsf diode in lna_bias, so the narrow-width Vth matches
xm4_1 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_2 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_3 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_4 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_5 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_6 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_7 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_8 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_9 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_10 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_11 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_12 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_13 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_14 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_15 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_16 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_17 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_18 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_19 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_20 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_21 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_22 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_23 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_24 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_25 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_26 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_27 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_28 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_29 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_30 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_31 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_32 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_33 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_34 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_35 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_36 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_37 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_38 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_39 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_40 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_41 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_42 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_43 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_44 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_45 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_46 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_47 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_48 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_49 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42
xm4_50 out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.342 pd=2.33 ps=2.42

.ends lna_sf

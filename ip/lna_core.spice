* LNA core

.subckt lna_core g1 s1 d1 s2 d2 vg1 vg2 vss vss_in

* Amplifying pair, 10 um fingers throughout
* One instance a finger, as drawn and as extracted. The kit's nfet has a 50 ohm body
* network in every instance, so one nf=64 instance would carry 64 times the body
* resistance of the drawn fingers and read about 0.45 dB less S21.
* M1: 64 fingers, 640 um, put fT near 20 GHz at 4 mA and Cgs near 0.45 pF, so Lg + Ls stays near 7 nH
xm1_1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_2 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_3 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_4 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_5 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_6 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_7 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_8 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_9 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_10 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_11 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_12 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_13 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_14 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_15 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_16 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_17 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_18 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_19 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_20 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_21 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_22 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_23 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_24 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_25 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_26 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_27 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_28 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_29 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_30 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_31 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_32 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_33 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_34 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_35 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_36 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_37 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_38 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_39 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_40 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_41 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_42 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_43 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_44 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_45 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_46 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_47 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_48 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_49 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_50 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_51 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_52 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_53 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_54 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_55 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_56 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_57 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_58 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_59 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_60 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_61 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_62 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_63 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
xm1_64 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.5 pd=10.29 ps=10.61
* M2: 32 fingers, half of M1, keeps the cascode node light, so Lx can resonate it
xm2_1 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_2 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_3 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_4 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_5 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_6 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_7 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_8 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_9 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_10 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_11 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_12 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_13 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_14 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_15 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_16 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_17 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_18 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_19 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_20 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_21 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_22 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_23 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_24 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_25 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_26 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_27 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_28 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_29 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_30 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_31 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93
xm2_32 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.54 pd=10.29 ps=10.93

* Bias replica, 3/8 of the pair at the same finger width
* At 3/8 the Vt mismatch against M1 gives about 1.25% sigma of core current at tt_mm, so replica,
* DAC and mirrors together keep 3 sigma of the untrimmed current inside 5%. A quarter gave 1.45%.
xm1b_1 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_2 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_3 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_4 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_5 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_6 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_7 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_8 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_9 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_10 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_11 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_12 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_13 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_14 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_15 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_16 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_17 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_18 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_19 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_20 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_21 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_22 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_23 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm1b_24 rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
* M2B at half the density of M2 cancels the DIBL of M2's higher drain voltage, so M1B sees M1's drain voltage
xm2b_1 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_2 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_3 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_4 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_5 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_6 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_7 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_8 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_9 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_10 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_11 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_12 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_13 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_14 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_15 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_16 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_17 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_18 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_19 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_20 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_21 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_22 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_23 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15
xm2b_24 vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.57 pd=10.29 ps=11.15

* Source copy of the Ls drop
* The bank returns on vss_in, the ground end of Ls, and not on the ring, so it copies the
* drop of Ls against the same node.
* Ls (1.4 nH) loses 2.15 ohm at DC, so the replica at 3/8 of the current needs 5.7 ohm.
* The head resistance of res_high_po sets the width, so 18 parallel units of about 102 ohm are used.
* At l=0.5 Magic's rules find the body 0.34 um long after the contact ends, so l=0.51.
xrs1 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs2 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs3 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs4 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs5 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs6 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs7 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs8 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs9 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs10 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs11 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs12 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs13 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs14 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs15 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs16 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs17 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs18 rep_s vss_in vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends lna_core

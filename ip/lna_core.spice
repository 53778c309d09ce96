* LNA core

.subckt lna_core g1 s1 d1 s2 d2 vg1 vg2 vss

* Amplifying pair, 10 um fingers throughout
* M1: 640 um puts fT near 20 GHz at 4 mA and Cgs near 0.45 pF, so Lg + Ls stays near 7 nH
xm1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1
* M2: half of M1 keeps the cascode node light, so Lx can resonate it
xm2 d2 vg2 s2 vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9

* Bias replica, 3/8 of the pair at the same finger width
* At 3/8 the Vt mismatch against M1 gives about 1.25% sigma of core current at tt_mm, so replica,
* DAC and mirrors together keep 3 sigma of the untrimmed current inside 5%. A quarter gave 1.45%.
xm1b rep_d vg1 rep_s vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.9 ps=267.5
* M2B at half the density of M2 cancels the DIBL of M2's higher drain voltage, so M1B sees M1's drain voltage
xm2b vg1 vg2 rep_d vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.9 ps=267.5

* Source copy of the Ls drop
* Ls (1.4 nH) loses 2.15 ohm at DC, so the replica at 3/8 of the current needs 5.7 ohm.
* The head resistance of res_high_po sets the width, so 18 parallel units of about 102 ohm are used.
* At l=0.5 Magic's rules find the body 0.34 um long after the contact ends, so l=0.51.
xrs1 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs2 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs3 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs4 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs5 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs6 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs7 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs8 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs9 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs10 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs11 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs12 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs13 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs14 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs15 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs16 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs17 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs18 rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends lna_core

* LNA macro

.include lna_core.spice
.include lna_bias.spice
.include lna_sf.spice

.subckt lna_macro rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss gate_in g1 s1 d1 s2 d2 vss_in
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4

* Input coupling
* Cin: 5 pF adds only -j13 ohm to the input loop and keeps the Rg corner far below the band.
* The MIM generator stops at 30 um, so each large capacitor is an array of equal units.
xcin_1 rfin gate_in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin_2 rfin gate_in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin_3 rfin gate_in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcin_4 rfin gate_in sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Gate bias
* Rg: 5 kohm at the Cin and Lg junction sits beside a 50 ohm source, so it adds about 0.01 to F
xrg vg1 gate_in vss sky130_fd_pr__res_high_po w=0.69 l=8.6

* Load resistor and its trim
* Rd0: 333 ohm at tt across Ld puts code 0 about 1.9 dB above the gain of the fixed 243 ohm load
* at ff with passives low. Each load unit with its switch adds about 80 uS, so the binary groups
* of ltrim0 to ltrim4 (1 to 16 units) lower S21 in steps of 0.09 to 0.14 dB over about 3.4 dB.
* A wider range would put S21 at code 31 under 11 dB at ff in a package.
xrd0 vdd_core d2 vss sky130_fd_pr__res_high_po w=5.73 l=4.6

* Load units, 0.35 by 9 um, each its own instance so that mismatch acts on every unit
* The kit's poly resistor takes mult into its mismatch only, not its resistance.
* The switch of each unit sits at its vdd_core end, 1.5 um wide for about 2.3 kohm on at tt,
* about a quarter of the unit's 9.9 kohm. An off switch leaves the unit as an R-C branch on d2
* through its drain and its wiring, about 1.5 fF.
xunit_1 d2 unit_1 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_1 unit_1 load_on_b0 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_2 d2 unit_2 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_2 unit_2 load_on_b1 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_3 d2 unit_3 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_3 unit_3 load_on_b1 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_4 d2 unit_4 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_4 unit_4 load_on_b2 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_5 d2 unit_5 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_5 unit_5 load_on_b2 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_6 d2 unit_6 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_6 unit_6 load_on_b2 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_7 d2 unit_7 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_7 unit_7 load_on_b2 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_8 d2 unit_8 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_8 unit_8 load_on_b3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_9 d2 unit_9 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_9 unit_9 load_on_b3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_10 d2 unit_10 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_10 unit_10 load_on_b3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_11 d2 unit_11 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_11 unit_11 load_on_b3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_12 d2 unit_12 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_12 unit_12 load_on_b3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_13 d2 unit_13 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_13 unit_13 load_on_b3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_14 d2 unit_14 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_14 unit_14 load_on_b3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_15 d2 unit_15 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_15 unit_15 load_on_b3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_16 d2 unit_16 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_16 unit_16 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_17 d2 unit_17 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_17 unit_17 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_18 d2 unit_18 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_18 unit_18 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_19 d2 unit_19 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_19 unit_19 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_20 d2 unit_20 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_20 unit_20 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_21 d2 unit_21 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_21 unit_21 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_22 d2 unit_22 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_22 unit_22 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_23 d2 unit_23 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_23 unit_23 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_24 d2 unit_24 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_24 unit_24 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_25 d2 unit_25 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_25 unit_25 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_26 d2 unit_26 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_26 unit_26 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_27 d2 unit_27 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_27 unit_27 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_28 d2 unit_28 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_28 unit_28 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_29 d2 unit_29 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_29 unit_29 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_30 d2 unit_30 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_30 unit_30 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xunit_31 d2 unit_31 vss sky130_fd_pr__res_high_po w=0.35 l=9
xswitch_31 unit_31 load_on_b4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Load trim inputs, high turns a group on
* The inverters run from vdd_core, so an off switch has its gate exactly at its source.
xinv_n0 load_on_b0 ltrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p0 load_on_b0 ltrim0 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n1 load_on_b1 ltrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p1 load_on_b1 ltrim1 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n2 load_on_b2 ltrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p2 load_on_b2 ltrim2 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n3 load_on_b3 ltrim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p3 load_on_b3 ltrim3 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n4 load_on_b4 ltrim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p4 load_on_b4 ltrim4 vdd_core vdd_core sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Antenna diodes at the inverter inputs, for the long lines from the bottom edge
xant_ltrim0 vss ltrim0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_ltrim1 vss ltrim1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_ltrim2 vss ltrim2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_ltrim3 vss ltrim3 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_ltrim4 vss ltrim4 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* Blocks
* The core's source bank returns on vss_in, the input stage's own ground pin. In a package
* the follower's, the bias's and the decoupling's currents return on vss and never cross it.
xcore g1 s1 d1 s2 d2 vg1 vg2 vss vss_in lna_core
xsf d2 sf_out vsf vdd vss lna_sf
xbias iref trim0 trim1 trim2 trim3 pd vg1 vg2 vsf vdd vss lna_bias

* Output coupling, 3.2 pF is -j20 ohm against the 50 ohm mixer input
xcout_1 sf_out rfout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcout_2 sf_out rfout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcout_3 sf_out rfout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcout_4 sf_out rfout sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vg2 bypass, 5 pF
xcbyp_1 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbyp_2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbyp_3 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbyp_4 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Supply decoupling, damped
* A bondwire of 0.5 to 3 nH resonates with the decoupling below 1 GHz. Each supply has 42 MIM
* units (about 53 pF) in series with 16 poly units in parallel (about 6.4 ohm), near 1.5 times
* sqrt(L/C) of a 1 nH bondwire, so the supply resonance keeps a Q near 1 from 0.5 to 3 nH.
* Undamped, the vdd_core tank gave the input negative resistance near 1.3 GHz in a package.

* vdd_core decoupling
xcdec_core_1 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_2 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_3 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_4 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_5 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_6 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_7 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_8 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_9 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_10 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_11 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_12 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_13 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_14 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_15 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_16 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_17 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_18 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_19 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_20 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_21 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_22 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_23 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_24 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_25 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_26 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_27 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_28 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_29 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_30 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_31 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_32 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_33 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_34 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_35 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_36 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_37 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_38 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_39 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_40 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_41 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_core_42 vdd_core dec_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrdec_core_1 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_2 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_3 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_4 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_5 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_6 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_7 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_8 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_9 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_10 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_11 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_12 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_13 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_14 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_15 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_core_16 dec_core vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* vdd decoupling
xcdec_vdd_1 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_2 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_3 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_4 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_5 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_6 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_7 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_8 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_9 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_10 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_11 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_12 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_13 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_14 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_15 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_16 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_17 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_18 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_19 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_20 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_21 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_22 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_23 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_24 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_25 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_26 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_27 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_28 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_29 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_30 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_31 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_32 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_33 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_34 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_35 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_36 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_37 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_38 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_39 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_40 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_41 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_vdd_42 vdd dec_vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrdec_vdd_1 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_2 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_3 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_4 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_5 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_6 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_7 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_8 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_9 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_10 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_11 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_12 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_13 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_14 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_15 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec_vdd_16 dec_vdd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends lna_macro

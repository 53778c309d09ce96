* LNA macro

.include lna_core.spice
.include lna_bias.spice
.include lna_sf.spice

.subckt lna_macro rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss gate_in g1 s1 d1 s2 d2 vss_in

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

* Load resistor
* Rd: 300 ohm across Ld sets about 15 dB of S21 and flattens the load over corners
xrd vdd_core d2 vss sky130_fd_pr__res_high_po w=5.73 l=3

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

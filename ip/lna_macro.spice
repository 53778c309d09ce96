* LNA macro

.include lna_core.spice
.include lna_bias.spice
.include lna_sf.spice

.subckt lna_macro rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss gate_in g1 s1 d1 s2 d2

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
xcore g1 s1 d1 s2 d2 vg1 vg2 vss lna_core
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

* vdd_core decoupling, 10 pF
xcdec_1 vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_2 vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_3 vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_4 vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_5 vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_6 vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_7 vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdec_8 vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends lna_macro

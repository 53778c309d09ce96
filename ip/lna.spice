* LNA top

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss lx=2.5n

* Input network
* Cin: 5 pF adds only -j13 ohm to the input loop and keeps the Rg corner far below the band
xcin rfin gate_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* Rg: 5 kohm at the Cin and Lg junction sits beside a 50 ohm source, so it adds about 0.01 to F
xrg vg1 gate_in vss sky130_fd_pr__res_high_po w=0.69 l=8.6
xlg gate_in g1 coil l=5.5n
xls s1 vss coil l=1.4n

* Interstage coil
* Lx: 2.5 nH resonates the cascode node near the band, see the Lx sweep in the design notes
xlx d1 s2 coil l={lx}

* Load
xld vdd_core d2 coil l=8n
* Rd: 300 ohm across Ld sets about 15 dB of S21 and flattens the load over corners
xrd vdd_core d2 vss sky130_fd_pr__res_high_po w=5.73 l=3

* Blocks
xcore g1 s1 d1 s2 d2 vg1 vg2 vss lna_core
xsf d2 sf_out vsf vdd vss lna_sf
xbias iref trim0 trim1 trim2 trim3 pd vg1 vg2 vsf vdd vss lna_bias

* Output coupling, 3.2 pF is -j20 ohm against the 50 ohm mixer input
xcout sf_out rfout sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Bypass and decoupling
xcbyp vg2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Estimated wire loads
cw_gate g1 vss 30f
cw_cascode d1 vss 20f
cw_drain d2 vss 30f
cw_out sf_out vss 20f
cw_vg1 vg1 vss 15f

.ends lna

* LNA top

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss lx=2.5n

* Input network
* Cin: 5 pF adds only -j13 ohm to the input loop and keeps the Rg corner far below the band
xcin rfin gate_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* Rg: 5 kohm at the Cin and Lg junction sits beside a 50 ohm source, so it adds about 0.01 to F
xrg vg1 gate_in vss sky130_fd_pr__res_high_po w=0.69 l=8.6
xlg gate_in g1_coil coil l=5.5n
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
xsf d2_gate sf_out vsf vdd vss lna_sf
xbias iref trim0 trim1 trim2 trim3 pd vg1 vg2 vsf vdd vss lna_bias

* Output coupling, 3.2 pF is -j20 ohm against the 50 ohm mixer input
xcout sf_out rfout sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Bypass and decoupling
xcbyp vg2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdec vdd_core vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Estimated gate resistance
* The kit's nfet model has no gate resistance and the extraction adds none, so it is
* placed here. Every 10 um finger of 3.2 kohm of poly is contacted at both ends, R/12.
rg_m1 g1_coil g1 4.2 $ estimate, M1's 64 fingers
rg_m3 d2 d2_gate 16.7 $ estimate, M3's 16 fingers

* Estimated wire loads
* lna_core and lna_bias are extracted, so these stand only for the top-level wires
* from the block edges to the coils, the other blocks and the capacitors.
cw_gate g1_coil vss 10f $ core edge to Lg
cw_cascode d1 vss 10f $ core edge to Lx
cw_interstage s2 vss 10f $ Lx to the core edge
cw_drain d2 vss 15f $ core edge to Ld, Rd and the follower
cw_out sf_out vss 20f $ follower, not drawn, and its wire to Cout
cw_vg1 vg1 vss 15f $ bias to core and Rg

.ends lna

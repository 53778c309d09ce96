* LNA S-parameters

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_bench.inc

Vpd pd vss 0

* Port 1 at the antenna, port 2 at the mixer input (50 ohm || 0.3 pF)
Vport1 rfin rfgnd dc 0 ac 1 portnum 1 z0 50
Vport2 rfout mixgnd dc 0 ac 0 portnum 2 z0 50
Cmixer rfout mixgnd 0.3p

.include trim_search.inc

.control

* Log the conditions
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
print meas_vdd meas_temp

* Measure the band
sp lin 41 2.40e9 2.48e9
let s21_band = db(s_2_1)
let s11_band = db(s_1_1)
let s22_band = db(s_2_2)
meas sp s21_db find s21_band at=2.44e9
meas sp s11_db max s11_band
meas sp s22_db max s22_band

* Write the band sweep for the datasheet plots
let Rbase = 50
wrs2p lna_band.s2p

* Measure the reverse isolation, then write the wide sweep for the stability figures
sp dec 50 0.1e9 10e9
let s12_wide = db(s_1_2)
meas sp s12_db max s12_wide
let Rbase = 50
wrs2p lna.s2p

.endc

.end

* LNA noise figure

.include ../ip/lna_core.spice
.include ../ip/lna_bias.spice
.include ../ip/lna_sf.spice
.include ../ip/lna.spice
.include lna_bench.inc

Vpd pd 0 0

* Source at 290 K and a noiseless mixer load
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 temp=16.85
Rmixer rfout 0 50 noisy=0
Cmixer rfout 0 0.3p

.include trim_search.inc

.control

* Log the conditions
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
print meas_vdd meas_temp

* Refer the output noise to the source, then to the 50 ohm source alone
noise v(rfout) Vsource lin 17 2.40e9 2.48e9
setplot noise1
let nf_band = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_db = vecmax(nf_band)
print nf_db

.endc

.end

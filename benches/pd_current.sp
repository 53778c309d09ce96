* LNA power-down current

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_bench.inc

* pd is held low for the trim search, then raised
.param pd_level=0
Vpd pd vss {vdd*pd_level}

* Antenna and mixer input, no signal
Rsource rfin rfgnd 50
Rmixer rfout mixgnd 50
Cmixer rfout mixgnd 0.3p

.include trim_search.inc

.control

* Power down at the trimmed code
alterparam pd_level=1
reset

* Log the conditions
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
print meas_vdd meas_temp

.endc

.include pd_current.inc

.end

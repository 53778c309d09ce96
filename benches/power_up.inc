* LNA power-up settling, sources and control

* pd is held low for the trim search, then starts high for the transient
.param pd_start=0

* pd driver, a 1 ns edge behind a 1 kohm output
Vpd_drive pd_drive vss pwl(0 {vdd*pd_start} 100n {vdd*pd_start} 101n 0)
Rpd_drive pd_drive pd 1k

* Antenna and mixer input, no signal
Rsource rfin rfgnd 50
Rmixer rfout mixgnd 50
Cmixer rfout mixgnd 0.3p

.include trim_search.inc

.control

* Take the final value and the supply current with pd low
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
let core_final = -i(vcore)
let supply_current_ma = (-i(vvdd) - i(vcore)) * 1000
let core_final_ma = core_final * 1000
print meas_vdd meas_temp core_final_ma supply_current_ma

* Carry the final value into the transient plot
set core_final = $&core_final

* Start powered down, then release pd at 100 ns
alterparam pd_start=1
reset
tran 1n 1.2u 0 1n
let core = -i(vcore)
let supply = -i(vvdd) - i(vcore)
let band_error = abs(core - $core_final) - 0.02 * $core_final
let half_error = core - 0.5 * $core_final
let pd_error = v(pd) - 0.5 * v(vdd)
meas tran pd_edge when pd_error=0 fall=1
meas tran settled when band_error=0 fall=last
meas tran half_rise when half_error=0 rise=1
meas tran pd_supply avg supply from=20n to=90n
let settle_ns = (settled - pd_edge) * 1e9
let half_ns = (half_rise - pd_edge) * 1e9
let pd_current_ua = pd_supply * 1e6
print settle_ns half_ns pd_current_ua

* Write the transient for the datasheet plots
wrdata power_up.txt core v(pd)

.endc


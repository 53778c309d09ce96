* LNA whole-circuit function

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_bench.inc

* Tone at -40 dBm available, x^2 / (8 * 50 ohm)
.param tone_amplitude=6.32m

Vpd pd vss 0

* Antenna and mixer input
Vsource source rfgnd dc 0 sin(0 {tone_amplitude} 2.44e9)
Rsource source rfin 50
Rmixer rfout mixgnd 50
Cmixer rfout mixgnd 0.3p

.include trim_search.inc

.control

* Log the conditions and the bias
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
let core_ma = -i(vcore) * 1000
print meas_vdd meas_temp core_ma

* Let the input network ring in for 8 ns, then read ten periods
* S21 is 2 v(rfout) / x, with x the open-circuit source voltage
tran 2p 12n 0 2p
meas tran out_pp pp v(rfout) from=8n to=12n
meas tran source_pp pp v(source) from=8n to=12n
let gain_db = 20*log10(2*out_pp/source_pp)
print gain_db

.endc

.end

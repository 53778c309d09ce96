* LNA noise figure

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_bench.inc

Vpd pd vss 0

* Noiseless source and mixer load
* The noise figure takes the source at 290 K itself, because a resistor's temp=16.85 gives
* 317 K in ngspice 45's .noise.
Vsource source rfgnd dc 0 ac 1
Rsource source rfin 50 noisy=0
Rmixer rfout mixgnd 50 noisy=0
Cmixer rfout mixgnd 0.3p

.include trim_search.inc

.control

* Log the conditions
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
print meas_vdd meas_temp

* Refer the output noise to the source
noise v(rfout, mixgnd) Vsource lin 17 2.40e9 2.48e9

.endc

.include noise_figure.inc

.control

* Write F against frequency for the datasheet plots
wrdata noise_figure.txt nf_factor

.endc

.end

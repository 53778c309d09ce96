* Noise figure of a 50 ohm series resistor at 85 C

.temp 85

* Noiseless source, series resistor, open output
Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Rseries in out 50
Rload out 0 1e12 noisy=0

.control
noise v(out) Vsource lin 17 2.40e9 2.48e9
.endc

.include ../../../benches/noise_figure.inc

.end

* Noise figure at an output that the source does not reach

Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Rseries in out 50
Rload out 0 1e12 noisy=0
Rother other 0 50

.control
noise v(other) Vsource lin 17 2.40e9 2.48e9
.endc

.include ../../../benches/noise_figure.inc

.end

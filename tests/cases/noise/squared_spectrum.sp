* Noise figure from a spectrum in V^2/Hz

Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Rseries in out 50
Rload out 0 1e12 noisy=0

.control
set sqrnoise
noise v(out) Vsource lin 17 2.40e9 2.48e9
.endc

.include ../../../benches/noise_figure.inc

.end

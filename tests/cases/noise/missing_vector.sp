* Noise figure with inoise_spectrum removed

Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Rseries in out 50
Rload out 0 1e12 noisy=0

.control
noise v(out) Vsource lin 17 2.40e9 2.48e9
setplot noise1
unlet inoise_spectrum
.endc

.include ../../../benches/noise_figure.inc

.end

* Noise figure against a series tank resonant at 2.21 GHz

.temp 27

* Noiseless source, branch of 50 ohm, 10 nH and 0.52 pF to ground
Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Rbranch in mid 50
Lbranch mid tank 10n
Cbranch tank 0 0.52p

.control
noise v(in) Vsource lin 17 2.40e9 2.48e9
.endc

.include ../../../benches/noise_figure.inc

.end

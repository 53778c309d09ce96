* LNA power-up settling

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_bench.inc

.include power_up.inc

.end

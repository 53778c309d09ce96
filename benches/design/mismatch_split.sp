* LNA bias mismatch split

.include header.spice
.include ../../../ip/coil.spice
.include ../../../ip/lna_macro.spice
.include ../../../ip/lna.spice
.include ../../../benches/lna_bench.inc
.include corner.spice

Vpd pd vss 0
Rsource rfin rfgnd 50
Rload rfout mixgnd 50

.control
set num_threads=1
op

* Split the untrimmed current at code 0 into its mirror steps
let dac = @m.xlna.xbias.xpm_in.msky130_fd_pr__pfet_01v8[id]
let replica = @m.xlna.xbias.xpm_vg1.msky130_fd_pr__pfet_01v8[id]
let core = -i(Vcore)
let dac_ratio = abs(dac) / 40e-6
let mirror_ratio = abs(replica) / abs(dac) / 30.5
let core_ratio = core / abs(replica) * 3 / 8
let k = core / 3.2e-3
echo "split $&dac_ratio $&mirror_ratio $&core_ratio $&k"
print v(iref) v(xlna.xbias.pmir) v(xlna.xbias.pcas) v(xlna.xbias.src_in) v(xlna.xbias.src_vg1) v(xlna.vg1) v(xlna.vg2) v(xlna.xbias.pcas_top)
quit
.endc

.end

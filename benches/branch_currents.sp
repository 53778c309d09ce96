* LNA branch currents

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_bench.inc

Vpd pd vss 0

* Antenna and mixer input, no signal
Rsource rfin rfgnd 50
Rmixer rfout mixgnd 50
Cmixer rfout mixgnd 0.3p

* Pass the reference current to the control language
.csparam branch_iref={50u*iref_scale}

.include trim_search.inc

.control

* Take the operating point with the trimmed code held
setplot const
op
strcmp branch_plot $curplot const
if $branch_plot eq 0
  echo "Error: branch currents have no operating point"
  quit 1
end
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
echo "branch currents read at $&meas_vdd V and $&meas_temp C"

* Sum the finger devices of each branch
let m1_sum = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64
  let m1_sum = m1_sum + @m.xlna.xmacro.xcore.xm1_{$n}.msky130_fd_pr__nfet_01v8[id]
end
let m2_sum = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let m2_sum = m2_sum + @m.xlna.xmacro.xcore.xm2_{$n}.msky130_fd_pr__nfet_01v8[id]
end
let m1b_sum = 0
let m2b_sum = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let m1b_sum = m1b_sum + @m.xlna.xmacro.xcore.xm1b_{$n}.msky130_fd_pr__nfet_01v8[id]
  let m2b_sum = m2b_sum + @m.xlna.xmacro.xcore.xm2b_{$n}.msky130_fd_pr__nfet_01v8[id]
end
let m3_sum = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let m3_sum = m3_sum + @m.xlna.xmacro.xsf.xm3_{$n}.msky130_fd_pr__nfet_01v8[id]
end
let m4_sum = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  let m4_sum = m4_sum + @m.xlna.xmacro.xsf.xm4_{$n}.msky130_fd_pr__nfet_01v8[id]
end
let vg1_stub = @m.xlna.xmacro.xbias.xpc_vg1.msky130_fd_pr__pfet_01v8[id]

* Split the supplies, the bias takes what vdd gives beyond the follower
let supply = -i(vvdd)
let core_supply = -i(vcore)
let reference = branch_iref
let bias_supply = supply - m3_sum
let bias_vss = bias_supply + reference - vg1_stub

* Print the figures in mA
let core_ma = m1_sum * 1000
let core_m2_ma = m2_sum * 1000
let core_supply_ma = core_supply * 1000
let replica_ma = m1b_sum * 1000
let replica_m2b_ma = m2b_sum * 1000
let vg1_ma = vg1_stub * 1000
let follower_ma = m3_sum * 1000
let sink_ma = m4_sum * 1000
let supply_ma = supply * 1000
let bias_supply_ma = bias_supply * 1000
let bias_vss_ma = bias_vss * 1000
let vss_ma = (supply + core_supply + reference) * 1000
echo "core_ma = $&core_ma"
echo "core_m2_ma = $&core_m2_ma"
echo "core_supply_ma = $&core_supply_ma"
echo "replica_ma = $&replica_ma"
echo "replica_m2b_ma = $&replica_m2b_ma"
echo "vg1_ma = $&vg1_ma"
echo "follower_ma = $&follower_ma"
echo "sink_ma = $&sink_ma"
echo "supply_ma = $&supply_ma"
echo "bias_supply_ma = $&bias_supply_ma"
echo "bias_vss_ma = $&bias_vss_ma"
echo "vss_ma = $&vss_ma"

.endc

.end

* LNA bias design bench

* Pick the corner, keep one block active
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

* ss_cold and ss_hot (passives high)
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
*.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
*.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
*.param vdd=1.7
*.temp -40

* ff_cold (passives low)
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
*.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
*.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
*.param vdd=1.9
*.temp -40

* Mismatch at tt, one run per seed
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
*.param vdd=1.8
*.temp 27
*.option seed=1

.include ../../ip/lna_bias.spice

* Drive supply, reference and controls
Vvdd vdd 0 {vdd}
Iin 0 iref 50u
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vpd pd 0 dc 0 pulse({vdd} 0 100n 1n 1n 10u 20u)

Xbias iref trim0 trim1 trim2 trim3 pd vg1_pin vg2 vsf vdd 0 lna_bias

* Load vg1 with the replica stand-in and the M1 gate
Vvg1 vg1_pin vg1 0
Rg vg1 gate_m1 5k
Cg gate_m1 0 5.7p
Xm2b vg1 vg2 drain_m1b 0 sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.9 ps=267.5
Xm1b drain_m1b vg1 source_m1b 0 sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.9 ps=267.5
Rs source_m1b source_sense 5.6
Vm1b source_sense 0 0

* Sense the core current at 1/64 of M1, behind Rg like M1
Vcore_sense sense_drain 0 {vdd}
Xsense_m2 sense_drain vg2 sense_mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsense_m1 sense_mid gate_m1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bypass vg2 and probe its source impedance
Cvg2 vg2 0 5p
Ivg2_probe 0 vg2 dc 0 ac 1

* Load vsf with the follower sink
Vsink sink_drain 0 1.0
Xsink sink_drain vsf 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

.control
set noaskquit
option noinit
save all @m.xbias.xpm_in.msky130_fd_pr__pfet_01v8[id] @m.xbias.xpm_vsf.msky130_fd_pr__pfet_01v8[id] @m.xbias.xpm_vg2.msky130_fd_pr__pfet_01v8[id]
op
let supply = v(vdd)
set vsup = "$&supply"
echo supply = $vsup

* Sweep the code and the reference current
echo
echo ratio_vg1 is against 30.5*iref*(25+code)/31.25 and ratio_dac against iref*(25+code)/31.25
echo code iref_uA ivg1_mA ratio_vg1 ratio_dac
foreach code 0 1 8 15
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  let t0 = b0*$vsup
  let t1 = b1*$vsup
  let t2 = b2*$vsup
  let t3 = b3*$vsup
  alter vtrim0 dc = $&t0
  alter vtrim1 dc = $&t1
  alter vtrim2 dc = $&t2
  alter vtrim3 dc = $&t3
  foreach ir 40 50 60
    let iref_value = $ir*1e-6
    alter iin dc = $&iref_value
    op
    let iref_value = $ir*1e-6
    let ideal_dac = (25 + $code)/31.25*iref_value
    let ivg1 = floor(i(vvg1)*1e7 + 0.5)/1e4
    let ratio_vg1 = floor(i(vvg1)/(30.5*ideal_dac)*1e4 + 0.5)/1e4
    let ratio_dac = floor(@m.xbias.xpm_in.msky130_fd_pr__pfet_01v8[id]/ideal_dac*1e4 + 0.5)/1e4
    echo $code $ir $&ivg1 $&ratio_vg1 $&ratio_dac
  end
end

* Check the operating point at code 6 and 50 uA
alter vtrim0 dc = 0
alter vtrim1 dc = $vsup
alter vtrim2 dc = $vsup
alter vtrim3 dc = 0
alter iin dc = 50u
op
let ivg1 = i(vvg1)
let icore = 8/3*i(vm1b)
let vg2_offset = v(vg2) - v(vg1)
let ivsf_branch = @m.xbias.xpm_vsf.msky130_fd_pr__pfet_01v8[id]
let ivg2_branch = @m.xbias.xpm_vg2.msky130_fd_pr__pfet_01v8[id]
let isink = -i(vsink)
let ivdd = -i(vvdd)
echo
echo Code 6 and iref 50 uA
print ivg1 icore v(vg1) v(vg2) vg2_offset v(vsf) ivsf_branch ivg2_branch isink ivdd

* Measure the vg2 source impedance at 1 kHz
ac dec 1 1k 1k
let zout_vg2 = mag(v(vg2))
print zout_vg2

* Sweep the vg1 pin voltage through Vvg1 for compliance
echo
echo Compliance at code 6 and iref 50 uA with vg1_edge where the current is 2% down
dc vvg1 -0.5 0.8 0.005
meas dc ivg1_at_060 find i(vvg1) when v(vg1_pin)=0.6
meas dc ivg1_at_095 find i(vvg1) when v(vg1_pin)=0.95
let edge = 0.98*ivg1_at_060
meas dc vg1_edge find v(vg1_pin) when i(vvg1)=$&edge
let droop_095 = 1 - ivg1_at_095/ivg1_at_060
print droop_095

echo Compliance at code 15 and iref 60 uA
alter vtrim0 dc = $vsup
alter vtrim3 dc = $vsup
alter iin dc = 60u
dc vvg1 -0.5 0.8 0.005
meas dc ivg1_at_060 find i(vvg1) when v(vg1_pin)=0.6
meas dc ivg1_at_095 find i(vvg1) when v(vg1_pin)=0.95
let edge = 0.98*ivg1_at_060
meas dc vg1_edge find v(vg1_pin) when i(vvg1)=$&edge
let droop_095 = 1 - ivg1_at_095/ivg1_at_060
print droop_095
alter vtrim0 dc = 0
alter vtrim3 dc = 0
alter iin dc = 50u

* Power down
alter vpd dc = $vsup
op
let ivdd_pd = -i(vvdd)
let isink_pd = -i(vsink)
let itotal_pd = ivdd_pd + isink_pd
echo
echo Power-down at code 6 and iref 50 uA
print ivdd_pd isink_pd itotal_pd i(vvg1) v(vg1) v(vg2) v(vsf) v(iref)
alter vpd dc = 0

* Wake up from power-down, pd falls at 100 ns
tran 0.2n 1.6u
let last = length(time) - 1
let ivg1_final = i(vvg1)[last]
let outside = abs(i(vvg1) - ivg1_final) gt 0.02*ivg1_final
let settle_vg1 = vecmax(time*outside) - 100n
let overshoot_vg1 = vecmax(i(vvg1))/ivg1_final - 1
let im1b_final = i(vm1b)[last]
let outside = abs(i(vm1b) - im1b_final) gt 0.02*im1b_final
let settle_m1b = vecmax(time*outside) - 100n
let icore_final = -64*i(vcore_sense)[last]
let outside = abs(-64*i(vcore_sense) - icore_final) gt 0.02*icore_final
let settle_core = vecmax(time*outside) - 100n
let overshoot_core = vecmax(-64*i(vcore_sense))/icore_final - 1
let vg2_final = v(vg2)[last]
let outside = abs(v(vg2) - vg2_final) gt 0.005*vg2_final
let settle_vg2 = vecmax(time*outside) - 100n
let vsf_final = v(vsf)[last]
let outside = abs(v(vsf) - vsf_final) gt 0.005*vsf_final
let settle_vsf = vecmax(time*outside) - 100n
echo
echo Wake-up times from the pd edge to within 2% on currents and 0.5% on voltages
print ivg1_final overshoot_vg1 settle_vg1 settle_m1b overshoot_core settle_core settle_vg2 settle_vsf
.endc

.end

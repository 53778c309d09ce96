* LNA trim DAC steps

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_bench.inc

Vpd pd vss 0

* Antenna and mixer input, no signal
Rsource rfin rfgnd 50
Rmixer rfout mixgnd 50
Cmixer rfout mixgnd 0.3p

.include trim_search.inc

.control

* Read the core current at every code, at the corner's supply and temperature
* Each op runs from the const plot and is destroyed after reading, so a failed op
* cannot leave an older plot current.
setplot const
foreach dac_n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$dac_n
  reset
  setplot const
  op
  strcmp dac_plot $curplot const
  if $dac_plot eq 0
    echo "Error: DAC sweep has no operating point at code $dac_n"
    quit 1
  end
  let dac_current_ma = -i(vcore) * 1000
  let meas_vdd = v(vdd)
  let meas_temp = v(meas_temp)
  echo "dac_ma_$dac_n = $&dac_current_ma"
  echo "DAC code $dac_n read at $&meas_vdd V and $&meas_temp C"
  destroy $curplot
  setplot const
end

.endc

.end

* LNA bias against temperature and supply

.include ../../ip/lna_macro.spice
.include ../../ip/lna.spice
.include ../lna_bench.inc

Vpd pd vss 0

* Antenna and mixer input, no signal
Rsource rfin rfgnd 50
Rmixer rfout mixgnd 50
Cmixer rfout mixgnd 0.3p

.include ../trim_search.inc

.control

* Keep the sweeps in the const plot
* Every op below runs from const and its plot is destroyed after reading, as in the trim search,
* so a failed op cannot leave an older plot to be read.
setplot const
let bias_temperatures = vector(26) * 5 - 40
let bias_temperature_current = vector(26)
let bias_supplies = vector(21) * 0.01 + 1.7
let bias_supply_current = vector(21)

* Sweep the temperature at 1.8 V with the code held
foreach bias_n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let bias_temperature = bias_temperatures[$bias_n]
  alterparam vdd=1.8
  reset
  option temp=$&bias_temperature
  setplot const
  op
  strcmp bias_plot $curplot const
  if $bias_plot eq 0
    echo "Error: bias sweep found no operating point at $&bias_temperature C"
    quit 1
  end
  let bias_temperature_current[$bias_n] = -i(vcore)
  let bias_condition_error = abs(v(meas_temp) - bias_temperature) + abs(v(vdd) - 1.8)
  if bias_condition_error gt 1m
    echo "Error: bias sweep ran the $&bias_temperature C point at another temperature or supply"
    quit 1
  end
  destroy $curplot
  setplot const
  let bias_reading_ma = bias_temperature_current[$bias_n] * 1000
  echo "bias sweep at $&bias_temperature C and 1.8 V: $&bias_reading_ma mA"
end

* Sweep the supply at 27 C with the code held
foreach bias_n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let bias_supply = bias_supplies[$bias_n]
  alterparam vdd=$&bias_supply
  reset
  option temp=27
  setplot const
  op
  strcmp bias_plot $curplot const
  if $bias_plot eq 0
    echo "Error: bias sweep found no operating point at $&bias_supply V"
    quit 1
  end
  let bias_supply_current[$bias_n] = -i(vcore)
  let bias_condition_error = abs(v(meas_temp) - 27) + abs(v(vdd) - bias_supply)
  if bias_condition_error gt 1m
    echo "Error: bias sweep ran the $&bias_supply V point at another temperature or supply"
    quit 1
  end
  destroy $curplot
  setplot const
  let bias_reading_ma = bias_supply_current[$bias_n] * 1000
  echo "bias sweep at 27 C and $&bias_supply V: $&bias_reading_ma mA"
end

* Write both sweeps with a header line each
set wr_vecnames
set wr_singlescale
setscale bias_temperatures
wrdata bias_temperature.txt bias_temperature_current
setscale bias_supplies
wrdata bias_supply.txt bias_supply_current

* Print the spread of each sweep
let temperature_least_ma = vecmin(bias_temperature_current) * 1000
let temperature_greatest_ma = vecmax(bias_temperature_current) * 1000
let supply_least_ma = vecmin(bias_supply_current) * 1000
let supply_greatest_ma = vecmax(bias_supply_current) * 1000
print temperature_least_ma temperature_greatest_ma supply_least_ma supply_greatest_ma

.endc

.end

* LNA trim search

* Pass the deck's supply to the control language
.csparam trim_deck_vdd={vdd}

.control

* Save the corner's supply and temperature
* The .csparam vector follows every alterparam of vdd once reset runs, so copy it now.
set trim_saved_vdd = "$&trim_deck_vdd"
if $?temp
  set trim_saved_temp = "$temp"
else
  set trim_saved_temp = 27
end

* Read the core current at every code, at 27 C and 1.8 V
* A reading stays at -1 A when its operating point fails. Each op runs from the
* const plot and is destroyed after reading, so a failed op cannot leave an
* older plot current.
setplot const
let trim_readings = vector(16)
let trim_search_vdd = 0
let trim_search_temp = 0
foreach trim_n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let trim_readings[$trim_n] = -1
  alterparam code=$trim_n
  alterparam vdd=1.8
  reset
  * reset restores the deck's .temp, so set 27 C after every reset
  option temp=27
  setplot const
  op
  let trim_readings[$trim_n] = -i(vcore)
  let trim_search_vdd[0] = v(vdd)
  let trim_search_temp[0] = v(meas_temp)
  strcmp trim_plot $curplot const
  if $trim_plot ne 0
    destroy $curplot
  end
  setplot const
  if trim_readings[$trim_n] lt -1n
    echo "Error: trim search has no valid core current at code $trim_n"
    quit 1
  end
  let trim_reading_ma = trim_readings[$trim_n] * 1000
  echo "trim search code $trim_n: $&trim_reading_ma mA"
end
echo "trim search ran at $&trim_search_vdd V and $&trim_search_temp C"

* Pick the code closest to 4 mA, the lower one on a tie
let trim_best = 0
let trim_best_error = abs(trim_readings[0] - 4m)
foreach trim_n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let trim_error = abs(trim_readings[$trim_n] - 4m)
  if trim_error lt trim_best_error - 1p
    let trim_best = $trim_n
    let trim_best_error = trim_error
  end
end
let trim_current = trim_readings[trim_best]

* Reject an open pin, or a code outside the window
let trim_rejected = 0
if vecmax(trim_readings) lt 40u
  echo "trim search rejects the part: open pin, every reading is below 40 uA"
  let trim_rejected = 1
end
if trim_rejected eq 0 and vecmax(trim_readings) - vecmin(trim_readings) lt 0.25 * 0.04 * trim_readings[0]
  echo "trim search rejects the part: open pin, the readings do not move with the code"
  let trim_rejected = 1
end
if trim_rejected eq 0 and (trim_current lt 3.84m or trim_current gt 4.16m)
  if trim_best eq 0 or trim_best eq 15
    echo "trim search rejects the part: saturated search, end code $&trim_best is outside 3.84 to 4.16 mA"
  else
    echo "trim search rejects the part: code $&trim_best is outside 3.84 to 4.16 mA"
  end
  let trim_rejected = 1
end

* Hold the code at the corner's supply and temperature
alterparam code=$&trim_best
alterparam vdd=$trim_saved_vdd
reset
option temp=$trim_saved_temp
echo "trim search holds code $&trim_best at $trim_saved_vdd V and $trim_saved_temp C"

* Print the figures
let trim_current_ma = trim_current * 1000
echo "trim_code = $&trim_best"
echo "trim_current_ma = $&trim_current_ma"
echo "trim_rejected = $&trim_rejected"

.endc

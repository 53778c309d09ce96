* Power-down current

.control

* Hold pd high and average the last 100 ns
* The figures come from a transient because a failed operating point turns silently into a
* transient one. At tt an op gave the same supply current and iref voltage to four digits.
save vvdd#branch vcore#branch vdd pd iref @iref[current]
tran 1n 200n

* Stop on a missing supply, pin or reference source
* A let or meas that fails in ngspice 45 only prints a message and keeps the old value, so
* each result starts from a value that the checks below refuse.
let pd_points = 0
let pd_points = length(i(vvdd)) * length(i(vcore)) * length(v(vdd)) * length(v(pd)) * length(v(iref)) * length(@iref[current])
if pd_points lt 1
  echo "Error: power-down current is missing vvdd, vcore, vdd, pd, iref or the source Iref"
  quit 1
end

* Refuse a deck that has not raised pd
let pd_level_end = 0
let pd_vdd_end = 0
meas tran pd_level_end find v(pd) at=200n
meas tran pd_vdd_end find v(vdd) at=200n
if pd_vdd_end lt 0.5 or pd_level_end lt 0.9 * pd_vdd_end
  echo "Error: power-down current found pd at $&pd_level_end V, not high"
  quit 1
end

* Average the supplies and the iref pin
let pd_supply = -i(vvdd) - i(vcore)
let pd_iref_current = @iref[current]
let pd_supply_average = 1k
let pd_iref_voltage = 1k
let pd_iref_average = 1k
meas tran pd_supply_average avg pd_supply from=100n to=200n
meas tran pd_iref_voltage avg v(iref) from=100n to=200n
meas tran pd_iref_average avg pd_iref_current from=100n to=200n
if abs(pd_supply_average) ge 1 or abs(pd_iref_voltage) ge 1k or abs(pd_iref_average) ge 1
  echo "Error: power-down current could not average the supplies or the iref pin"
  quit 1
end

* Print the figures
let pd_current_ua = pd_supply_average * 1e6
let iref_pin_mv = pd_iref_voltage * 1000
let iref_pin_ua = pd_iref_average * 1e6
print pd_current_ua iref_pin_mv iref_pin_ua

.endc

* LNA load trim

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_bench.inc

Vpd pd vss 0

* Port 1 at the antenna, port 2 at the mixer input (50 ohm || 0.3 pF)
Vport1 rfin rfgnd dc 0 ac 1 portnum 1 z0 50
Vport2 rfout mixgnd dc 0 ac 0 portnum 2 z0 50
Cmixer rfout mixgnd 0.3p

.include trim_search.inc

.control

* Log the conditions
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
print meas_vdd meas_temp
destroy all

* Step the load code at the held current code
* Each line starts at -999 dB, so a sweep that fails leaves a reading that the post rejects.
foreach load 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam load_code=$load
  reset
  option temp=$trim_saved_temp
  let load_s21 = -999
  sp lin 3 2.43e9 2.45e9
  let load_s21 = db(s_2_1[1])
  echo "load trim code $load: S21 $&load_s21 dB"
  destroy all
end

.endc

.end

* LNA interstage coil sweep

.include header.spice
.include ../../ip/lna_macro.spice
.include ../../ip/lna.spice
.include ../../benches/lna_bench.inc

Vpd pd vss 0

* Source at 290 K and a noiseless mixer load
Vsource source rfgnd dc 0 ac 1
Rsource source rfin 50 temp=16.85
Rmixer rfout mixgnd 50 noisy=0
Cmixer rfout mixgnd 0.3p

.include ../../benches/trim_search.inc

.control
echo "lx_nh,s21_db,s11_db,nf_db" > lx_sweep.csv
foreach lx_nh 0 1 2 2.5 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam lna lx={$lx_nh * 1e-9}
  reset

  * S21 is 2 v(rfout) / x, and S11 is (2 v(rfin) - x) / x
  ac lin 17 2.40e9 2.48e9
  let s21_band = db(2 * v(rfout) / v(source))
  let s11_band = db((2 * v(rfin) - v(source)) / v(source))
  meas ac s21_sweep find s21_band at=2.44e9
  meas ac s11_sweep max s11_band
  set s21_value = $&s21_sweep
  set s11_value = $&s11_sweep

  noise v(rfout, mixgnd) Vsource lin 9 2.40e9 2.48e9
  setplot noise1
  let nf_band = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
  let nf_sweep = vecmax(nf_band)
  echo "$lx_nh,$s21_value,$s11_value,$&nf_sweep" >> lx_sweep.csv
  echo "lx $lx_nh nH: s21 $s21_value dB, s11 $s11_value dB, nf $&nf_sweep dB"
  destroy all
end
.endc

.end

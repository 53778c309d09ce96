* LNA in a package

.include ../ip/lna_macro.spice
.include ../ip/lna.spice
.include lna_pins.inc
.include package.inc

Vpd pd vss 0

* Port 1 at the antenna on the board, port 2 at the mixer input on the die
* The port sources carry the AC drive only during the S-parameter and noise sweeps.
.param port_ac=1 probe_core=0 probe_vdd=0
Vport1 rfin rfgnd dc 0 ac {port_ac} portnum 1 z0 50
Vport2 rfout mixgnd dc 0 ac 0 portnum 2 z0 50
Cmixer rfout mixgnd 0.3p

* Probes of the supply impedance against vss
Iprobe_core vss vdd_core dc 0 ac {probe_core}
Iprobe_vdd vss vdd dc 0 ac {probe_vdd}

.include trim_search.inc

.control

* Log the conditions
op
let meas_vdd = v(vdd)
let meas_temp = v(meas_temp)
print meas_vdd meas_temp
destroy all

* Sweep the package at the trimmed code, worst figures in the post
* Every case runs at the default load code and at both ends of the load trim. Each case writes
* 0.1 to 0.3, 0.3 to 3 (200 points a decade) and 3 to 10.2 GHz.
foreach package_load 15 0 31
  alterparam load_code=$package_load
  set package_case = 0
  foreach package_supply 0.5n 1n 3n
    foreach package_ground 0.1n 0.3n
      foreach package_coupling 0 0.3
        alterparam package_supply=$package_supply
        alterparam package_ground=$package_ground
        alterparam package_coupling=$package_coupling
        reset
        echo "package load code $package_load case $package_case: supply $package_supply ground $package_ground coupling $package_coupling"
        let Rbase = 50
        sp dec 40 0.1e9 0.3e9
        wrs2p package_load{$package_load}_{$package_case}_low.s2p
        sp dec 200 0.3e9 3e9
        wrs2p package_load{$package_load}_{$package_case}_mid.s2p
        sp dec 40 3e9 10.2e9
        wrs2p package_load{$package_load}_{$package_case}_high.s2p
        destroy all
        let package_case = $package_case + 1
        set package_case = "$&package_case"
      end
    end
  end

  * Read the band and the noise at 1 nH and 0.3 nH, with and without coupling
  foreach package_coupling 0 0.3
    alterparam package_supply=1n
    alterparam package_ground=0.3n
    alterparam package_coupling=$package_coupling
    reset
    let Rbase = 50
    sp lin 41 2.40e9 2.48e9
    wrs2p package_load{$package_load}_band_{$package_coupling}.s2p
    destroy all
    noise v(rfout, mixgnd) Vport1 lin 17 2.40e9 2.48e9
    setplot previous
    wrdata package_load{$package_load}_noise_{$package_coupling}.txt inoise_spectrum
    destroy all
  end
end

* Probe each supply at 1 nH with both ports terminated and no drive, at the default load code
alterparam load_code=15
alterparam port_ac=0
foreach package_ground 0.1n 0.3n
  foreach package_coupling 0 0.3
    alterparam package_supply=1n
    alterparam package_ground=$package_ground
    alterparam package_coupling=$package_coupling
    alterparam probe_core=1
    alterparam probe_vdd=0
    reset
    ac dec 100 0.05e9 10e9
    let zsupply = mag(v(vdd_core) - v(vss))
    wrdata package_zcore_{$package_ground}_{$package_coupling}.txt zsupply
    destroy all
    alterparam probe_core=0
    alterparam probe_vdd=1
    reset
    ac dec 100 0.05e9 10e9
    let zsupply = mag(v(vdd) - v(vss))
    wrdata package_zvdd_{$package_ground}_{$package_coupling}.txt zsupply
    destroy all
  end
end

.endc

.end

* LNA with its coils

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 lx=2.5n

xmacro rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss gate_in g1 s1 d1 s2 d2 vss_in
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 lna_macro

* Coils, lumped and outside the macro
xlg gate_in g1_coil coil l=5.5n
* Ls returns on vss_in, whose bondwire adds to it in a package
xls s1 vss_in coil l=1.4n
* Lx: 2.5 nH resonates the cascode node near the band, see the Lx sweep in the design notes
xlx d1 s2 coil l={lx}
xld vdd_core d2 coil l=8n

* Macro wiring
* A configuration that extracts the macro defines this as empty. One that extracts a single
* leaf defines it from the extracted macro, on the macro's ports.
xwiring rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss gate_in g1 s1 d1 s2 d2 vss_in
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 macro_wiring

* Estimated gate resistance of M1
* The kit's nfet model has no gate resistance and the extraction adds none, so it is placed
* here. Each 10 um finger is 3.2 kohm of poly contacted at both ends, R/12 for 64 fingers is
* 4.2 ohm. The 128 poly contacts at 152 ohm add 1.19 ohm, and the met5 g1 straps with the via
* stack at each gate bar 0.33 ohm (average drop to 16 taps, 29 mohm per square and 1.9 ohm a stack).
rg_m1 g1_coil g1 5.7 $ estimate, fingers, contacts and straps

.ends lna

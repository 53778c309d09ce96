* Stand-in for the LNA top cell
*
* The core current is 4 mA * (25 + code) / 31.25 * iref_scale at 27 C and
* 1.8 V, so the trim picks code 14, 6 and 1 at iref_scale 0.8, 1.0 and 1.2.
* It rises 0.2 % per kelvin and 50 % per volt of vdd, which moves the code
* to 11 at -40 C or to 8 at 1.7 V if the search slips off 27 C and 1.8 V.

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in ltrim0 ltrim1 ltrim2 ltrim3 ltrim4
Rref iref vss 10k
Rin rfin vss 1meg
Rout rfout vss 1meg
Rpd pd vss 1meg
Bcore vdd_core vss I = 4m * (25 + (v(trim0, vss) + 2*v(trim1, vss) + 4*v(trim2, vss) + 8*v(trim3, vss)) / v(vdd, vss)) / 31.25
+ * v(iref, vss) / 0.5 * (1 + 0.002*(temper - 27)) * (1 + 0.5*(v(vdd, vss) - 1.8))
.ends

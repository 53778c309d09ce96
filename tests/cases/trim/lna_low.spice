* Stand-in for the LNA top cell, 6 % low
*
* The core current is 3.76 mA * (25 + code) / 31.25 * iref_scale at 27 C and
* 1.8 V, so the untrimmed k is 0.94.

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in ltrim0 ltrim1 ltrim2 ltrim3 ltrim4
Rref iref vss 10k
Rin rfin vss 1meg
Rout rfout vss 1meg
Rpd pd vss 1meg
Bcore vdd_core vss I = 3.76m * (25 + (v(trim0, vss) + 2*v(trim1, vss) + 4*v(trim2, vss) + 8*v(trim3, vss)) / v(vdd, vss)) / 31.25
+ * v(iref, vss) / 0.5 * (1 + 0.002*(temper - 27)) * (1 + 0.5*(v(vdd, vss) - 1.8))
.ends

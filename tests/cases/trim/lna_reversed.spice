* Stand-in for the LNA top cell whose core current leaves through vdd_core

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in ltrim0 ltrim1 ltrim2 ltrim3 ltrim4
Rref iref vss 10k
Rin rfin vss 1meg
Rout rfout vss 1meg
Rpd pd vss 1meg
Bcore vss vdd_core I = 4m * (25 + (v(trim0, vss) + 2*v(trim1, vss) + 4*v(trim2, vss) + 8*v(trim3, vss)) / v(vdd, vss)) / 31.25
+ * v(iref, vss) / 0.5
.ends

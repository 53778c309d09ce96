* Stand-in LNA, reverse gain and output match rising with frequency
*
* A 20 mS forward transconductance with 50 ohm at each port and 0.05 pF from
* rfout back to rfin. With the deck's 0.3 pF mixer capacitance, |S22| is
* greatest at 2.48 GHz and |S12| at 10 GHz. The core current is the trim
* stand-in's, so the search holds code 6.

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in ltrim0 ltrim1 ltrim2 ltrim3 ltrim4
Rref iref vss 10k
Rpd pd vss 1meg
Bcore vdd_core vss I = 4m * (25 + (v(trim0, vss) + 2*v(trim1, vss) + 4*v(trim2, vss) + 8*v(trim3, vss)) / v(vdd, vss)) / 31.25
+ * v(iref, vss) / 0.5
Rin rfin vss 50
Rout rfout vss 50
Gforward rfout vss rfin vss 20m
Creverse rfin rfout 0.05p
.ends

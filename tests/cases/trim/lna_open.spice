* Stand-in for the LNA top cell with the trim pins open

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in ltrim0 ltrim1 ltrim2 ltrim3 ltrim4
Rref iref vss 10k
Rin rfin vss 1meg
Rout rfout vss 1meg
Rpd pd vss 1meg
Bcore vdd_core vss I = 4m * 25 / 31.25 * v(iref, vss) / 0.5
.ends

* Stand-in for the LNA top cell with no operating point
*
* A voltage source across vdd_core fights the bench's own supply on that pin.

.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in ltrim0 ltrim1 ltrim2 ltrim3 ltrim4
Rref iref vss 10k
Rin rfin vss 1meg
Rout rfout vss 1meg
Rpd pd vss 1meg
Vfight vdd_core vss 1.0
.ends

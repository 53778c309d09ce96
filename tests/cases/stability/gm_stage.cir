Transconductance stage S-parameters for the stability script

* Ports, 50 ohm at both ends
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50

* Input network
Rin in 0 100
Cin in 0 0.2p

* Inverting gm with feedback capacitance, so S21 and S12 differ
G1 out 0 in 0 40m
Cfb in out 30f
Rout out 0 200
Cout out 0 0.3p

.control
sp lin 100 0.1e9 10e9
* Set Rbase by hand, because wrs2p writes no file without it in ngspice 45
let Rbase = 50
wrs2p lna.s2p
.endc
.end

* Macro wiring, extracted macro

* The extracted macro holds its own wires, so nothing is added on its ports.
.subckt macro_wiring rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss gate_in g1 s1 d1 s2 d2 vss_in
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4
.ends macro_wiring

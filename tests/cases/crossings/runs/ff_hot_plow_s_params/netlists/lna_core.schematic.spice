* lna_core schematic stand-in
.subckt lna_core g1 s1 d1 s2 d2 vg1 vg2 vss
.ends lna_core

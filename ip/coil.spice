* Lumped coil, Q of 10 at 2.44 GHz

* The series loss is fixed at the 2.44 GHz value, so the DC drop uses the same R
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil

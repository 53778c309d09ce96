* Noise totals of a resistor chain with a transistor load

.temp 27

* Stand-ins named as the kit's cells and the coil, so the totals are named as in the LNA
.model nch nmos level=54 version=4.5
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nch w=10u l=0.15u
.ends
.subckt poly_body a b
rbody a mid 15
rhead mid b 10
.ends
.subckt sky130_fd_pr__res_high_po_5p73 a b body
x0 a b poly_body
.ends
.subckt coil a b r=1
L1 a mid 1n
R1 mid b {r}
.ends

* Every resistor is in series with the source, so each refers to the input as its own noise
* The nfet loads the output and counts as a bias device.
.subckt lna_macro gate_in vg1 bias vss
x0 gate_in vg1 vss sky130_fd_pr__res_high_po_5p73
x1 vg1 bias vss vss sky130_fd_pr__nfet_01v8
.ends
.subckt lna rfin vg1 bias vss
xlg rfin n1 coil r=4
xls n1 n2 coil r=2
xlx n2 n3 coil r=3
xld n3 n4 coil r=6
rg_m1 n4 gate_in 5
xmacro gate_in vg1 bias vss lna_macro
.ends

Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Vbias bias 0 1
xlna rfin out bias 0 lna

.control
set numdgt = 10
noise v(out) Vsource lin 2 2.4395e9 2.4405e9 1
print all > totals.txt
setplot previous
wrdata window.txt inoise_spectrum
.endc

.end

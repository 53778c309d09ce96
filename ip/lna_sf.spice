* LNA output follower

.subckt lna_sf d2 out vsf vdd vss

* Follower, 7.5 mA gives about 14 ohm out into the 50 ohm mixer load
xm3 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* Sink, 50 fingers of the 2 um vsf diode in lna_bias, so the narrow-width Vth matches
xm4 out vsf vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08

.ends lna_sf

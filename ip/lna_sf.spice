* LNA output follower

.subckt lna_sf d2 out vsf vdd vss

* Follower, 7 mA gives about 14 ohm out into the 50 ohm mixer load
xm3 vdd d2 out vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* Sink, 50 times the vsf diode in lna_bias at the same current density
xm4 out vsf vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

.ends lna_sf

* integ2 as Magic writes it, cut down to a few devices and wires
.subckt integ2 v1 vout vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss
X0 bb p2e s2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X1 vcm p2b x vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=0.35
X2 s2 vout sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 p2e s2 2.76e-17
Cw1 s2 p2eb 0.0267f
Cw2 s2 p2eb 1e-18
Cw3 x p2b 33.1a
Cw4 x p2
+ 2.76e-17
Cw5 p1 s2 0
Cw6 s2 vss 1.2p **FLOATING
.ends

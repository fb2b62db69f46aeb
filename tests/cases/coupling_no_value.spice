.subckt integ2 s2 x p1 p2 vss
X2 s2 x sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 p1 s2 1e-17
Cw1 p2 x
.ends

.subckt integ1 vin vout v1 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 trima trimb vdd vss

* OTA1, inverting integrator on S1
xota vcm s1 v1 ib1 trima trimb vdd vss ota1
xd s1 v1 cap_d
xe s1 vout cap_e

* G, vin sampled in p1, non-inverting into S1 in p2
* bottom plate ga on the driven side, top plate gb opens first in each phase
xg gb ga sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsgin ga vin p1 p1b vdd vss tgate wn={plate_wn} wp={plate_wp}
xsgcm ga vcm p2 p2b vdd vss tgate wn={plate_wn} wp={plate_wp}
xsgr gb vcm p1e p1eb vdd vss tgate wn={side_wn} wp={side_wp}
xsgs gb s1 p2e p2eb vdd vss tgate wn={side_wn} wp={side_wp}

* C, reset in p1, reads vout into S1 in p2
xc cb ca sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xscr ca vcm p1 p1b vdd vss tgate wn={plate_wn} wp={plate_wp}
xscout ca vout p2 p2b vdd vss tgate wn={plate_wn} wp={plate_wp}
xsct cb vcm p1e p1eb vdd vss tgate wn={side_wn} wp={side_wp}
xscs cb s1 p2e p2eb vdd vss tgate wn={side_wn} wp={side_wp}

* WIRE ESTIMATES
cws1 s1 vss 20f
cwga ga vss 3f
cwgb gb vss 3f
cwca ca vss 3f
cwcb cb vss 3f
.ends

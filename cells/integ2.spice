.subckt integ2 v1 vout vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss

* OTA2, inverting integrator on S2
xota vcm s2 vout ib2 vdd vss ota2
xb s2 vout cap_b

* CHARGE DISTRIBUTION
* in p1 C1a shares v1 with C1b || C1c on x, which moves v1/8
* x carries top plates only, so its parasitic is wire and two switch junctions
xc1a x ab cap_c1a
xc1c x vcm cap_c1c
xsav ab v1 p1 p1b vdd vss tgate wn={plate_wn} wp={plate_wp}
xsacm ab vcm p2 p2b vdd vss tgate wn={plate_wn} wp={plate_wp}
xsxr x vcm p2 p2b vdd vss tgate wn={plate_wn} wp={plate_wp}

* PARTIAL TRANSFER
* C1b leaves x first, on p1e, and dumps swapped into S2 in p2
* Every C1b switch is the smallest LVT gate with wn = wp. C1b carries only
* u v1/8, so switch charge that follows the signal is a gain error of
* percents with 2/4 um gates.
xc1b bt bb cap_c1b
xsbx bt x p1e p1eb vdd vss tgate wn={split_wn} wp={split_wp}
xsbbr bb vcm p1 p1b vdd vss tgate wn={split_wn} wp={split_wp}
xsbtr bt vcm p2 p2b vdd vss tgate wn={split_wn} wp={split_wp}
xsbs bb s2 p2e p2eb vdd vss tgate wn={split_wn} wp={split_wp}

.ends

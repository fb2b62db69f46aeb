mulberry-lowpass transmission gate settling constants
.include cells/switch_sizes.spice

* Each switch size of the integrators, at the levels it passes, times the
* capacitance it must settle. rc_ns is the worst of them.

vdd vdd 0 {vdd}
von on 0 {vdd}

* x reset: 1/2 gate into C1a + C1b + C1c = 2.4 pF
vxa xa 0 {vcm}
vxb xb 0 {vcm-0.01}
xreset xa xb on 0 vdd 0 tgate wn={plate_wn} wp={plate_wp}

* vin sampling: 1/2 gate into G at the ends of the input range
vlowa lowa 0 {vcm-0.4}
vlowb lowb 0 {vcm-0.41}
xlow lowa lowb on 0 vdd 0 tgate wn={plate_wn} wp={plate_wp}
vhigha higha 0 {vcm+0.4}
vhighb highb 0 {vcm+0.39}
xhigh higha highb on 0 vdd 0 tgate wn={plate_wn} wp={plate_wp}

* S1 side: 1/1 gate into G or C
vsa sa 0 {vcm}
vsb sb 0 {vcm-0.01}
xside sa sb on 0 vdd 0 tgate wn={side_wn} wp={side_wp}

* x to C1b: 0.42/0.42 gate into C1b in series with the rest of x
vpa pa 0 {vcm}
vpb pb 0 {vcm-0.01}
xsplit pa pb on 0 vdd 0 tgate wn={split_wn} wp={split_wp}

.control
set noaskquit
op
let reset_ns = 0.01 / abs(i(vxb)) * 2.4p * 1e9
let input_ns = max(0.01 / abs(i(vlowb)), 0.01 / abs(i(vhighb))) * 0.1p * 1e9
let side_ns = 0.01 / abs(i(vsb)) * 0.1p * 1e9
let split_ns = 0.01 / abs(i(vpb)) * (0.3p * 2.1p / 2.4p) * 1e9
let rc_ns = max(max(reset_ns, input_ns), max(side_ns, split_ns))
print reset_ns input_ns side_ns split_ns rc_ns
.endc
.end

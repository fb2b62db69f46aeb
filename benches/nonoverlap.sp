nonoverlap testbench, phase timing inside the macro at rest
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/mulberry_lowpass.spice

* SUPPLY, INPUT AND CLOCK
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 {vcm}
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 250n 1n 1n 499n 1000n)
rclk clksrc clk 1k

* DUT
* The generator is measured in its own macro, so every phase carries the switch gates of both
* integrators, integ2's extracted tracks and the top level's wire estimates.
xdut vin vout vcm clk 0 0 0 0 0 vdd vdd 0 mulberry_lowpass
cadc vout 0 2p

* REST STATE AT T = 0, IN P2
* The biquad only loads the phases here, so every floating node starts at vcm without shooting.
.ic v(vout)={vcm} v(xdut.v1)={vcm}
.ic v(xdut.xint1.s1)={vcm} v(xdut.xint1.ga)={vcm} v(xdut.xint1.gb)={vcm}
.ic v(xdut.xint1.ca)={vcm} v(xdut.xint1.cb)={vcm}
.ic v(xdut.xint2.s2)={vcm} v(xdut.xint2.x)={vcm} v(xdut.xint2.ab)={vcm}
.ic v(xdut.xint2.bt)={vcm} v(xdut.xint2.bb)={vcm}

* The delay line moves by up to 0.4 ns with the step size at the default reltol, so tighten it.
.option reltol=1e-4
.tran 0.1n 3.05u
.save v(half) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2) v(xdut.p2b) v(xdut.p2e) v(xdut.p2eb)

.control
run
let vh = v(half)[0]
let vlo = 0.1*vh*2
let vhi = 0.9*vh*2

* END OF P1, clock falls at 1.75 us
meas tran t1_fall when v(xdut.p1)=$&vh fall=1 from=1.6u to=1.9u
meas tran t1b_rise when v(xdut.p1b)=$&vh rise=1 from=1.6u to=1.9u
meas tran t1e_fall when v(xdut.p1e)=$&vh fall=1 from=1.6u to=1.9u
meas tran t1eb_rise when v(xdut.p1eb)=$&vh rise=1 from=1.6u to=1.9u
meas tran t2_rise when v(xdut.p2)=$&vh rise=1 from=1.6u to=1.9u
meas tran t2b_fall when v(xdut.p2b)=$&vh fall=1 from=1.6u to=1.9u
meas tran t2e_rise when v(xdut.p2e)=$&vh rise=1 from=1.6u to=1.9u
meas tran t2eb_fall when v(xdut.p2eb)=$&vh fall=1 from=1.6u to=1.9u

* END OF P2, clock rises at 2.25 us
meas tran t2_fall when v(xdut.p2)=$&vh fall=1 from=2.1u to=2.4u
meas tran t2b_rise when v(xdut.p2b)=$&vh rise=1 from=2.1u to=2.4u
meas tran t2e_fall when v(xdut.p2e)=$&vh fall=1 from=2.1u to=2.4u
meas tran t2eb_rise when v(xdut.p2eb)=$&vh rise=1 from=2.1u to=2.4u
meas tran t1_rise when v(xdut.p1)=$&vh rise=1 from=2.1u to=2.4u
meas tran t1b_fall when v(xdut.p1b)=$&vh fall=1 from=2.1u to=2.4u
meas tran t1e_rise when v(xdut.p1e)=$&vh rise=1 from=2.1u to=2.4u
meas tran t1eb_fall when v(xdut.p1eb)=$&vh fall=1 from=2.1u to=2.4u

* START OF THE MEASURED P1, clock rises at 1.25 us
meas tran t1_start when v(xdut.p1)=$&vh rise=1 from=1.1u to=1.4u

* EDGE TIMES, heaviest load
meas tran edge_r trig v(xdut.p2b) val=$&vlo rise=1 from=2.1u targ v(xdut.p2b) val=$&vhi rise=1 from=2.1u
meas tran edge_f trig v(xdut.p2b) val=$&vhi fall=1 from=1.6u targ v(xdut.p2b) val=$&vlo fall=1 from=1.6u

* FIGURES
let last1 = max(t1_fall, t1e_fall)
let first2 = min(t2_rise, t2e_rise)
let last2 = max(t2_fall, t2e_fall)
let first1 = min(t1_rise, t1e_rise)
let gap_ns = 1e9*min(first2 - last1, first1 - last2)
let early_ns = 1e9*min(t1_fall - t1e_fall, t2_fall - t2e_fall)
let skew1 = max(abs(t1_fall - t1b_rise), abs(t1_rise - t1b_fall))
let skew1e = max(abs(t1e_fall - t1eb_rise), abs(t1e_rise - t1eb_fall))
let skew2 = max(abs(t2_fall - t2b_rise), abs(t2_rise - t2b_fall))
let skew2e = max(abs(t2e_fall - t2eb_rise), abs(t2e_rise - t2eb_fall))
let skew_ns = 1e9*max(max(skew1, skew1e), max(skew2, skew2e))
let width_ns = 1e9*min(t1_fall - t1_start, t2_fall - t2_rise)
let edge_ns = 1e9*max(edge_r, edge_f)
print gap_ns early_ns skew_ns width_ns edge_ns
.endc

.end

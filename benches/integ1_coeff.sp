mulberry-lowpass first integrator coefficients
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include benches/nonoverlap_taps.spice

* Four short runs of known vin and vout, fitted as
* dv1 = g (vin - vcm) - c (vout' - vcm) - e (vout' - vout) + offset,
* where vout' is the level that vout settles to in p2. Each run sets a level
* of vin and a level and a per-period step of vout.
.param inlevel=0.1 outlevel=0 outrate=0

* The switch charges scatter from period to period by some 15 uV at default
* tolerance, against steps of about 0.6 mV.
.options reltol=1e-4

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 {vcm+inlevel}
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k

* OUTPUT
* vout takes one step a period in the first 100 ns of p2, as OTA2 moves it
vstair stair 0 pwl(0 0 0.55u 0 0.65u 1 1.55u 1 1.65u 2 2.55u 2 2.65u 3 3.55u 3 3.65u 4
+ 4.55u 4 4.65u 5 5.55u 5 5.65u 6 6.55u 6 6.65u 7 7.55u 7 7.65u 8 8.55u 8 8.65u 9
+ 9.55u 9 9.65u 10 10.55u 10 10.65u 11 11.55u 11 11.65u 12 12.55u 12 12.65u 13
+ 13.55u 13 13.65u 14 14.55u 14 14.65u 15)
evout vout 0 vol='vcm + outlevel + outrate * v(stair)'

* DUT AND ITS LOAD
* integ2 loads v1 and the phases as in the biquad, into its own output
xbias ib1 ib2 ib3 vdd 0 bias
xdac 0 0 0 0 0 vdd trima trimb ib3 vdd 0 trim_dac
xdut vin vout v1 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 trima trimb vdd 0 integ1
xload v1 vout2 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd 0 integ2
cout2 vout2 0 2p
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 nonoverlap_taps
cwv1 v1 0 20f
cwp1 p1 0 30f
cwp1b p1b 0 30f
cwp1e p1e 0 30f
cwp1eb p1eb 0 30f
cwp2 p2 0 30f
cwp2b p2b 0 30f
cwp2e p2e 0 30f
cwp2eb p2eb 0 30f

* START IN P2
.ic v(v1)={vcm} v(vout2)={vcm}
.ic v(xdut.s1)={vcm} v(xdut.ga)={vcm} v(xdut.gb)={vcm} v(xdut.ca)={vcm+outlevel} v(xdut.cb)={vcm}
.ic v(xload.s2)={vcm} v(xload.x)={vcm} v(xload.ab)={vcm} v(xload.bt)={vcm} v(xload.bb)={vcm}

.control
set noaskquit
save v(v1) v(vout) v(vin)
set tapgen = xclk
source $ROOT/benches/taps.ngspice

* 9 periods a run after two for the start, 36 steps in all
let tfirst = 2.45u
let tlast = 11.45u

tran 1u $&tlast $&tfirst 10n
linearize v(v1) v(vout) v(vin)
wrdata run_1.txt v(v1) v(vout) v(vin)

reset
alterparam inlevel = 0
alterparam outlevel = 0.1
reset
tran 1u $&tlast $&tfirst 10n
linearize v(v1) v(vout) v(vin)
wrdata run_2.txt v(v1) v(vout) v(vin)

reset
alterparam inlevel = -0.1
alterparam outlevel = -0.05
alterparam outrate = 0.005
reset
tran 1u $&tlast $&tfirst 10n
linearize v(v1) v(vout) v(vin)
wrdata run_3.txt v(v1) v(vout) v(vin)

reset
alterparam inlevel = 0
alterparam outlevel = 0.05
alterparam outrate = -0.005
reset
tran 1u $&tlast $&tfirst 10n
linearize v(v1) v(vout) v(vin)
wrdata run_4.txt v(v1) v(vout) v(vin)
echo "runs = 4"
.endc
.end

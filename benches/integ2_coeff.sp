mulberry-lowpass second integrator coefficient
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ2.spice
* neighbours, for configurations that do not list them
.include cells/bias.spice
.include benches/nonoverlap_taps.spice

* Four short ramps, v1 at +-0.1 V with vout starting on either side of vcm,
* so that the fit can tell the coefficient from the finite-gain leak.
.param level=0.1 start=-0.1

* At the default reltol the switch charges scatter from period to period by
* about 15 uV at vout, against steps of 0.6 mV, and bias the fit.
.options reltol=1e-4

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vv1 v1src 0 {vcm+level}
rv1 v1src v1 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k

* DUT AND ITS NEIGHBOURS
xbias ib1 ib2 ib3 vdd 0 bias
xdio1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdut v1 vout vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd 0 integ2
* E returns vout to the first integrator's virtual ground, held here at vcm
xe vcm vout cap_e
cadc vout 0 2p
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 nonoverlap_taps

* START IN P2
.ic v(vout)={vcm+start}
.ic v(xdut.s2)={vcm} v(xdut.x)={vcm} v(xdut.ab)={vcm} v(xdut.bt)={vcm} v(xdut.bb)={vcm}

.control
set noaskquit
save v(vout) v(v1)
set tapgen = xclk
source $ROOT/benches/taps.ngspice

* 20 periods a ramp, 80 steps in all, hold the fit's scatter well under the
* coefficient row's 1%
let cycles = 20
let tfirst = 2.45u
let tlast = tfirst + cycles * 1u

tran 1u $&tlast $&tfirst 10n
linearize v(vout) v(v1)
wrdata ramp_1.txt v(vout) v(v1)

reset
alterparam level = -0.1
alterparam start = 0.1
reset
tran 1u $&tlast $&tfirst 10n
linearize v(vout) v(v1)
wrdata ramp_2.txt v(vout) v(v1)

reset
alterparam level = 0.1
alterparam start = 0.07
reset
tran 1u $&tlast $&tfirst 10n
linearize v(vout) v(v1)
wrdata ramp_3.txt v(vout) v(v1)

reset
alterparam level = -0.1
alterparam start = -0.07
reset
tran 1u $&tlast $&tfirst 10n
linearize v(vout) v(v1)
wrdata ramp_4.txt v(vout) v(v1)
echo "ramps = 4"
.endc
.end

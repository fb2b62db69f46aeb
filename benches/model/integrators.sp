mulberry-lowpass model block bench, both integrators behind one clock generator
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include benches/nonoverlap_taps.spice

* Four short runs. The first integrator sees a known vin and a known vout
* (a level and a step a period), and feeds its v1 to the second integrator,
* whose own output integrates freely from a start on either side of vcm.
* v1 starts on either side of vcm too, so both fits see the leaks.
.param inlevel=0.1 outlevel=0 outrate=0 v1start=0.1 out2start=-0.1

* At the default reltol g reads 0.28% low, a tolerance artefact.
.options reltol=1e-4

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 {vcm+inlevel}
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* FIRST INTEGRATOR OUTPUT
* vout takes one step a period in the first 100 ns of p2, as OTA2 moves it
vstair stair 0 pwl(0 0 0.55u 0 0.65u 1 1.55u 1 1.65u 2 2.55u 2 2.65u 3 3.55u 3 3.65u 4
+ 4.55u 4 4.65u 5)
evout vout 0 vol='vcm + outlevel + outrate * v(stair)'

* BLOCKS
* the DAC at code 32, the untrimmed code
xbias ib1 ib2 ib3 vdd 0 bias
xdac 0 0 0 0 code4 code5 trima trimb ib3 vdd 0 trim_dac
xint1 vin vout v1 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 trima trimb vdd 0 integ1
xint2 v1 out2 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd 0 integ2
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 nonoverlap_taps

* LOADS
* E returns the second output to the first integrator's virtual ground, held here at vcm
xe2 vcm out2 cap_e
cadc out2 0 2p
cwv1 v1 0 20f
cwout2 out2 0 20f
cwtrima trima 0 10f
cwtrimb trimb 0 10f
cwp1 p1 0 30f
cwp1b p1b 0 30f
cwp1e p1e 0 30f
cwp1eb p1eb 0 30f
cwp2 p2 0 30f
cwp2b p2b 0 30f
cwp2e p2e 0 30f
cwp2eb p2eb 0 30f

* START IN P2
.ic v(v1)={vcm+v1start} v(out2)={vcm+out2start}
.ic v(xint1.s1)={vcm} v(xint1.ga)={vcm} v(xint1.gb)={vcm} v(xint1.ca)={vcm+outlevel} v(xint1.cb)={vcm}
.ic v(xint2.s2)={vcm} v(xint2.x)={vcm} v(xint2.ab)={vcm} v(xint2.bt)={vcm} v(xint2.bb)={vcm}

.control
set noaskquit
save v(v1) v(vout) v(vin) v(out2)
set tapgen = xclk
source $ROOT/benches/taps.ngspice

* two steps a run after two periods for the start
let tfirst = 2.45u
let tlast = 4.45u

tran 1u $&tlast $&tfirst 10n
linearize v(v1) v(vout) v(vin) v(out2)
wrdata ramp_1.txt v(v1) v(vout) v(vin) v(out2)

reset
alterparam inlevel = 0
alterparam outlevel = 0.1
alterparam v1start = -0.1
alterparam out2start = 0.1
reset
tran 1u $&tlast $&tfirst 10n
linearize v(v1) v(vout) v(vin) v(out2)
wrdata ramp_2.txt v(v1) v(vout) v(vin) v(out2)

reset
alterparam inlevel = -0.1
alterparam outlevel = -0.05
alterparam outrate = 0.005
alterparam v1start = 0.1
alterparam out2start = 0.07
reset
tran 1u $&tlast $&tfirst 10n
linearize v(v1) v(vout) v(vin) v(out2)
wrdata ramp_3.txt v(v1) v(vout) v(vin) v(out2)

reset
alterparam inlevel = 0
alterparam outlevel = 0.05
alterparam outrate = -0.005
alterparam v1start = -0.1
alterparam out2start = -0.07
reset
tran 1u $&tlast $&tfirst 10n
linearize v(v1) v(vout) v(vin) v(out2)
wrdata ramp_4.txt v(v1) v(vout) v(vin) v(out2)
echo "ramps = 4"
.endc
.end

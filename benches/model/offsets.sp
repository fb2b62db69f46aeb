mulberry-lowpass model block bench, integrator offsets at code 32
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include benches/nonoverlap_taps.spice

* vin, the first integrator's vout and the start of v1 and of the second
* output all sit at vcm, so each integrator moves by its own offset a period.
.options reltol=1e-4

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 {vcm}
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k
evout vout 0 vcm 0 1
vcode5 code5 0 {vdd}
btemp temp_c 0 v=temper

* BLOCKS
xbias ib1 ib2 ib3 vdd 0 bias
xdac 0 0 0 0 0 code5 trima trimb ib3 vdd 0 trim_dac
xint1 vin vout v1 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 trima trimb vdd 0 integ1
xint2 v1 out2 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd 0 integ2
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 nonoverlap_taps

* LOADS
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
.ic v(v1)={vcm} v(out2)={vcm}
.ic v(xint1.s1)={vcm} v(xint1.ga)={vcm} v(xint1.gb)={vcm} v(xint1.ca)={vcm} v(xint1.cb)={vcm}
.ic v(xint2.s2)={vcm} v(xint2.x)={vcm} v(xint2.ab)={vcm} v(xint2.bt)={vcm} v(xint2.bb)={vcm}

.control
set noaskquit
save v(v1) v(out2) v(temp_c)
set tapgen = xclk
source $ROOT/benches/taps.ngspice

* one step after two periods for the start
* The stop lies 10 ns past the second sample, because ngspice refuses a run
* no longer than its print step.
let tfirst = 2.45u
let tlast = 3.46u
tran 1u $&tlast $&tfirst 10n

* The OTA1 input device's threshold shows that the devices, not only the
* circuit, run at the deck's temperature.
let temp_c = v(temp_c)[0]
let vth_mv = @m.xint1.xota.xm1.msky130_fd_pr__nfet_01v8[vth] * 1e3
print temp_c vth_mv

linearize v(v1) v(out2)
wrdata flat.txt v(v1) v(out2)
echo "steps = 1"
.endc
.end

mulberry-lowpass output excursion within a period at rest
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/mulberry_lowpass.spice

* vin is held at vcm and the trim DAC at code 32. One shooting step over 30
* periods puts the run at rest, and the period after it is read.
.param v1init={vcm} voutinit={vcm}

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 {vcm}
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k
xdut vin vout vcm clk 0 0 0 0 0 vdd vdd 0 mulberry_lowpass
cadc vout 0 2p

* REST STATE AT T = 0, IN P2
.ic v(vout)={voutinit} v(xdut.v1)={v1init}
.ic v(xdut.xint1.s1)={vcm} v(xdut.xint1.ga)={vcm} v(xdut.xint1.gb)={vcm}
.ic v(xdut.xint1.ca)={voutinit} v(xdut.xint1.cb)={vcm}
.ic v(xdut.xint2.s2)={vcm} v(xdut.xint2.x)={vcm} v(xdut.xint2.ab)={vcm}
.ic v(xdut.xint2.bt)={vcm} v(xdut.xint2.bb)={vcm}

.control
set noaskquit
save v(vout) v(xdut.v1) v(vin) v(xdut.p1e)

source $ROOT/benches/shooting.ngspice
alterparam v1init = $&v1start
alterparam voutinit = $&outstart
reset

* The ADC samples vout at the end of p1, taken here 5 ns before p1e falls,
* because p1e opens the first switch of the phase change. The period from
* 2 to 3 us is read, after the clock generator has left its start.
tran 1u 3u 0 10n
meas tran p1_end when v(xdut.p1e)={vdd/2} fall=1 from=2u
let sample_at = p1_end - 5e-9
let previous_at = sample_at - 1e-6
let sample_ns = (sample_at - 2e-6) * 1e9
meas tran vout_mean avg v(vout) from=2u to=3u
meas tran vout_sample find v(vout) at=$&sample_at
meas tran vout_previous find v(vout) at=$&previous_at
echo "vout_mean = $&vout_mean"
echo "vout_sample = $&vout_sample"
echo "vout_previous = $&vout_previous"
echo "sample_ns = $&sample_ns"
.endc
.end

mulberry-lowpass transistor step response
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/mulberry_lowpass.spice

* One shooting step, moving the start by its correction, puts the run at
* rest, within about 20 uV of vout as in the DC bench.
.param vstep=0.4 vlow={vcm-vstep/2} tstep=55u
.param v1init={vcm} voutinit={vlow}

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 pwl(0 {vlow} {tstep} {vlow} {tstep+1n} {vlow+vstep})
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
save v(vout) v(xdut.v1) v(vin)

* rest state
source $ROOT/benches/shooting.ngspice
alterparam v1init = $&v1start
alterparam voutinit = $&outstart
echo "rest_v1 = $&v1rest"
echo "rest_vout = $&outrest"
reset

* 5 periods for the clock generator to settle from its start, 50 at rest,
* then 400 after the step
tran 1u 455.5u 5.45u 10n
linearize v(vout) v(vin) v(xdut.v1)
wrdata step_vout.txt v(vout)
wrdata step_vin.txt v(vin)
wrdata step_v1.txt v(xdut.v1)
echo "periods = 450"
.endc
.end

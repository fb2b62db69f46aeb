mulberry-lowpass transistor DC gain
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/mulberry_lowpass.spice

* The rest output at two input levels, each from one shooting step. The
* offset is the same at both levels, so it cancels in the difference.
.param vstep=0.2 side=-1
.param vlevel={vcm+side*vstep}

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 {vlevel}
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k
xdut vin vout vcm clk 0 0 0 0 0 vdd vdd 0 mulberry_lowpass
cadc vout 0 2p

* IDEAL REST STATE AT T = 0, IN P2
.ic v(vout)={vlevel} v(xdut.v1)={vcm}
.ic v(xdut.xint1.s1)={vcm} v(xdut.xint1.ga)={vcm} v(xdut.xint1.gb)={vcm}
.ic v(xdut.xint1.ca)={vlevel} v(xdut.xint1.cb)={vcm}
.ic v(xdut.xint2.s2)={vcm} v(xdut.xint2.x)={vcm} v(xdut.xint2.ab)={vcm}
.ic v(xdut.xint2.bt)={vcm} v(xdut.xint2.bb)={vcm}

.control
set noaskquit
save v(vout) v(xdut.v1) v(vin)

* low level
source $ROOT/benches/shooting.ngspice
set outlow = "$&outrest"
set inlow = "$&vinrest"

* high level
alterparam side = 1
source $ROOT/benches/shooting.ngspice
let gain_db = db((outrest - $outlow) / (vinrest - $inlow))
print gain_db
.endc
.end

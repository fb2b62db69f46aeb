mulberry-lowpass transistor step response
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/mulberry_lowpass.spice

* The rest state is found by two shooting steps over 30 periods. From samples
* at periods 10 and 40 of a run from the previous start, x* solves
* (I - A^30) x* = x40 - A^30 x10, with A the ideal difference equation's
* matrix for (v1, vout). Over 30 periods the step is well conditioned, so
* the small scatter of the transient solution is not blown up. The start
* moves by x* - x10, not to x*: the first periods kick the state (clock
* generator and OTAs leaving their .ic), and the kick is the same from any
* nearby start. The second step removes most of what the ideal matrix
* leaves of the first.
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

* shooting step
let k2 = 1/160
let c = 1/159
let e = 225/159
let a11 = 1 - k2 * (c + e)
let a12 = -c
let a21 = k2
let a22 = 1
let m11 = 1
let m12 = 0
let m21 = 0
let m22 = 1
let count = 0
while count < 30
  let n11 = m11 * a11 + m12 * a21
  let n12 = m11 * a12 + m12 * a22
  let n21 = m21 * a11 + m22 * a21
  let n22 = m21 * a12 + m22 * a22
  let m11 = n11
  let m12 = n12
  let m21 = n21
  let m22 = n22
  let count = count + 1
end
let round = 0
while round < 2
  reset
  tran 1u 41u 0 10n
  meas tran v1z find v(xdut.v1) at=0
  meas tran outz find v(vout) at=0
  meas tran v1a find v(xdut.v1) at=10.45u
  meas tran v1b find v(xdut.v1) at=40.45u
  meas tran outa find v(vout) at=10.45u
  meas tran outb find v(vout) at=40.45u
  let r1 = v1b - (m11 * v1a + m12 * outa)
  let r2 = outb - (m21 * v1a + m22 * outa)
  let b11 = 1 - m11
  let b12 = -m12
  let b21 = -m21
  let b22 = 1 - m22
  let det = b11 * b22 - b12 * b21
  let v1rest = (r1 * b22 - b12 * r2) / det
  let outrest = (b11 * r2 - b21 * r1) / det
  let v1start = v1z + v1rest - v1a
  let outstart = outz + outrest - outa
  alterparam v1init = $&v1start
  alterparam voutinit = $&outstart
  let round = round + 1
end
echo "rest_v1 = $&v1rest"
echo "rest_vout = $&outrest"
reset

* 5 periods for the clock generator to settle from its start, 50 at rest,
* then 400 after the step
tran 1u 455.5u 5.45u 10n
linearize v(vout) v(vin)
wrdata step_vout.txt v(vout)
wrdata step_vin.txt v(vin)
echo "periods = 450"
.endc
.end

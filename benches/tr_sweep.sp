mulberry-lowpass transistor -3 dB frequency
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/mulberry_lowpass.spice

* Tones of 1 and 2 kHz share a common period of 1000 clock periods. The corner
* follows the 1 kHz gain almost alone (a 1% error at 2 kHz moves it by under
* 0.01%), so the second harmonic of the first tone does no harm. The 2 kHz
* tone is kept at half amplitude, because its difference with the first
* lands on 1 kHz.
.param flow=0 fhigh=0 lowamp=0 highamp=0 tsample=0.5u
.param v1init={vcm} voutinit={vcm}

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vlow vinsrc vhigh sin(0 {lowamp} {flow} 0 0 {-360*flow*tsample})
vhigh vhigh 0 sin({vcm} {highamp} {fhigh} 0 0 {-360*fhigh*tsample})
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k
xdut vin vout vcm clk 0 0 0 0 0 vdd vdd 0 mulberry_lowpass
cadc vout 0 2p

* START AT T = 0, IN P2
.ic v(vout)={voutinit} v(xdut.v1)={v1init}
.ic v(xdut.xint1.s1)={vcm} v(xdut.xint1.ga)={vcm} v(xdut.xint1.gb)={vcm}
.ic v(xdut.xint1.ca)={voutinit} v(xdut.xint1.cb)={vcm}
.ic v(xdut.xint2.s2)={vcm} v(xdut.xint2.x)={vcm} v(xdut.xint2.ab)={vcm}
.ic v(xdut.xint2.bt)={vcm} v(xdut.xint2.bb)={vcm}

.control
set noaskquit
* v(vin) rings by up to 0.4 mV from one time step to the next, which read
* the 1 kHz tone 0.12% high, so the tones are read at the source instead.
save v(vout) v(xdut.v1) v(vin) v(vinsrc)

* rest state at vin = vcm
source $ROOT/benches/shooting.ngspice

* ideal sine state of both tones
* The steady state of the difference equation one period before the first
* sample, vout = Im(A H z^-1) and v1 = Im(A H (1 - z^-1)) / k2 at z = e^(j theta).
let a1 = k2 * c + k2 * e - 2
let a2 = 1 - k2 * e
let v1sine = 0
let outsine = 0
let frequencies = vector(2)
let amplitudes = vector(2)
let frequencies[0] = 1e3
let frequencies[1] = 2e3
let amplitudes[0] = 0.2
let amplitudes[1] = 0.1
let tone = 0
while tone < 2
  let theta = 2 * pi * frequencies[tone] * 1u
  let amplitude = amplitudes[tone]
  let dre = 1 + a1 * cos(theta) + a2 * cos(2 * theta)
  let dim = -a1 * sin(theta) - a2 * sin(2 * theta)
  let nre = g * k2 * cos(theta)
  let nim = -g * k2 * sin(theta)
  let hre = (nre * dre + nim * dim) / (dre * dre + dim * dim)
  let him = (nim * dre - nre * dim) / (dre * dre + dim * dim)
  let outsine = outsine + amplitude * (him * cos(theta) - hre * sin(theta))
  let v1sine = v1sine + amplitude * (him - him * cos(theta) + hre * sin(theta)) / k2
  let tone = tone + 1
end
let v1start = v1start + v1sine
let outstart = outstart + outsine
let flow = frequencies[0]
let fhigh = frequencies[1]
let lowamp = amplitudes[0]
let highamp = amplitudes[1]
alterparam flow = $&flow
alterparam fhigh = $&fhigh
alterparam lowamp = $&lowamp
alterparam highamp = $&highamp
alterparam v1init = $&v1start
alterparam voutinit = $&outstart
reset

* 5 periods for the clock generator to settle from its start, then one
* common period
tran 1u 1005.5u 5.45u 10n
linearize v(vout) v(vinsrc)
wrdata tones_vout.txt v(vout)
wrdata tones_source.txt v(vinsrc)
.endc
.end

mulberry-lowpass trim step at the output
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include benches/nonoverlap_taps.spice

* vin is held at vcm and each code's rest output comes from one shooting
* step over 30 periods, as in the step bench.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 {vcm}
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vt5 t5 0 {b5*vdd}
xdut vin vout vcm clk t0 t1 t2 t3 t4 t5 vdd 0 mulberry_lowpass_taps
cadc vout 0 2p

* REST STATE AT T = 0, IN P2
.ic v(vout)={vcm} v(xdut.v1)={vcm}
.ic v(xdut.xint1.s1)={vcm} v(xdut.xint1.ga)={vcm} v(xdut.xint1.gb)={vcm}
.ic v(xdut.xint1.ca)={vcm} v(xdut.xint1.cb)={vcm}
.ic v(xdut.xint2.s2)={vcm} v(xdut.xint2.x)={vcm} v(xdut.xint2.ab)={vcm}
.ic v(xdut.xint2.bt)={vcm} v(xdut.xint2.bb)={vcm}

.control
set noaskquit
save v(vout) v(xdut.v1) v(vin)
set tapgen = xdut.xclk
source $ROOT/benches/taps.ngspice

let codes = vector(3)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let offsets = vector(3)
let index = 0
while index < 3
  let code = codes[index]
  let bits = code
  let bit = 0
  while bit < 6
    let value = bits - 2 * floor(bits / 2)
    alterparam b$&bit = $&value
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  source $ROOT/benches/shooting.ngspice
  let offsets[index] = (outrest - vinrest) * 1e3
  let index = index + 1
end
let offset_mid_mv = offsets[1]
let step_mv = abs(offsets[2] - offsets[0]) / 63
let range_low_mv = abs(offsets[0] - offsets[1])
let range_high_mv = abs(offsets[2] - offsets[1])
let slope_sign = (offsets[2] - offsets[0]) / abs(offsets[2] - offsets[0])
let offset_code0_mv = offsets[0]
let offset_code63_mv = offsets[2]
print offset_code0_mv offset_mid_mv offset_code63_mv step_mv range_low_mv range_high_mv slope_sign
.endc
.end

mulberry-lowpass transistor -3 dB frequency
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/mulberry_lowpass.spice

* benches/tr_sweep.tcl writes these for the rest run (rest=1, no tones) and
* for each segment of the common period.
.param rest=0 periods=0 flow=0 fhigh=0 lowamp=0 highamp=0 lowphase=0 highphase=0
.param v1init={vcm} voutinit={vcm}
.csparam rest={rest}
.csparam periods={periods}

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vlow vinsrc vhigh sin(0 {lowamp} {flow} 0 0 {lowphase})
vhigh vhigh 0 sin({vcm} {highamp} {fhigh} 0 0 {highphase})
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
set numdgt=15
* v(vin) rings by up to 0.4 mV from one time step to the next, which read
* the 1 kHz tone 0.12% high, so the tones are read at the source instead.
save v(vout) v(xdut.v1) v(vin) v(vinsrc)

if rest
* rest state at vin = vcm and the coefficients of its ideal equation
  source $ROOT/benches/shooting.ngspice
  print v1start
  print outstart
  print k2
  print g
  print c
  print e
  rusage time
  echo "rest done"
else
* 5 periods for the clock generator to settle from its start, then the
* segment's samples
  let stop = (periods + 5.5) * 1u
  tran 1u $&stop 5.45u 10n
  linearize v(vout) v(vinsrc)
  wrdata segment_vout.txt v(vout)
  wrdata segment_source.txt v(vinsrc)
  rusage time
  echo "periods = $&periods"
end
.endc
.end

mulberry-lowpass transistor -3 dB frequency
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/mulberry_lowpass.spice

* Two sines, 1053 and 952 clock periods long, bracket the corner. Each starts
* from the steady state of the ideal difference equation, so only the small
* difference between circuit and equation has to die out before the fit.
.param fclock=1e6 amp=0.2 fsig={fclock/1053} tsample=0.5u
.param theta={2*3.14159265358979*fsig/fclock}
.param g={1/159} c={1/159} e={225/159} k2={1/160}
.param a1={k2*c+k2*e-2} a2={1-k2*e}
.param dre={1+a1*cos(theta)+a2*cos(2*theta)} dim={-a1*sin(theta)-a2*sin(2*theta)}
.param nre={g*k2*cos(theta)} nim={-g*k2*sin(theta)}
.param hre={(nre*dre+nim*dim)/(dre*dre+dim*dim)} him={(nim*dre-nre*dim)/(dre*dre+dim*dim)}
.param vout0={amp*(him*cos(theta)-hre*sin(theta))}
.param v10={amp*(him-him*cos(theta)+hre*sin(theta))/k2}

* SOURCES
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vin vinsrc 0 sin({vcm} {amp} {fsig} 0 0 {-360*fsig*tsample})
rin vinsrc vin 1k
vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)
rclk clksrc clk 1k
xdut vin vout vcm clk 0 0 0 0 0 vdd vdd 0 mulberry_lowpass
cadc vout 0 2p

* STEADY STATE AT T = 0, IN P2
.ic v(vout)={vcm+vout0} v(xdut.v1)={vcm+v10}
.ic v(xdut.xint1.s1)={vcm} v(xdut.xint1.ga)={vcm} v(xdut.xint1.gb)={vcm}
.ic v(xdut.xint1.ca)={vcm+vout0} v(xdut.xint1.cb)={vcm}
.ic v(xdut.xint2.s2)={vcm} v(xdut.xint2.x)={vcm} v(xdut.xint2.ab)={vcm}
.ic v(xdut.xint2.bt)={vcm} v(xdut.xint2.bb)={vcm}

.control
set noaskquit
save v(vout) v(vin)
let settle = 200

* below the corner
let count = 1053
let tfirst = (settle + 0.45) * 1u
let tlast = tfirst + count * 1u
tran 1u $&tlast $&tfirst 10n
linearize v(vout) v(vin)
wrdata sine_low_vout.txt v(vout)
wrdata sine_low_vin.txt v(vin)
echo "low_periods = $&count"

* above the corner
reset
alterparam fsig = 1050.420168
reset
let count = 952
let tlast = tfirst + count * 1u
tran 1u $&tlast $&tfirst 10n
linearize v(vout) v(vin)
wrdata sine_high_vout.txt v(vout)
wrdata sine_high_vin.txt v(vin)
echo "high_periods = $&count"
.endc
.end

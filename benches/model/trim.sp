mulberry-lowpass model block bench, OTA1 offset over every trim code

* OTA1 as a follower at vcm with the bias and the trim DAC, at DC and with no
* clock. Its output less vcm is the offset at S1, which each period adds
* (g + c) times itself to v1, so the code shape of the trim comes from here.
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
xbias ib1 ib2 ib3 vdd 0 bias
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac code0 code1 code2 code3 code4 code5 trima trimb ib3 vdd 0 trim_dac
xota vcm inn out ib1 trima trimb vdd 0 ota1

* OUTPUT SERVO
* inn is vcm plus (out - vcm) filtered at 1e-10 Hz, so at DC the OTA is a
* follower and at 1 Hz vac alone drives the input, at a fixed common mode.
eerror error 0 out vcm 1
rservo error slow 1e9
cservo slow 0 1
eservo drive vcm slow 0 1
vac inn drive dc 0 ac 1
cwtrima trima 0 10f
cwtrimb trimb 0 10f
btemp temp_c 0 v=temper
.csparam supply={vdd}

.control
set noaskquit

* OFFSET BY CODE
let code = 0
while code < 64
  let bits = code
  let bit = 0
  while bit < 6
    let level = (bits - 2 * floor(bits / 2)) * supply
    alter vcode$&bit dc = $&level
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  op
  let offset = v(out) - v(vcm)
  echo "offset $&code $&offset"
  let code = code + 1
end

* OPEN-LOOP GAIN AT CODE 32
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = $&supply
ac lin 1 1 1
let ota1_gain = mag(v(out) / v(inn))
print ota1_gain

* TEMPERATURE AT THE DEVICES
op
let temp_c = v(temp_c)
let vth_mv = @m.xota.xm1.msky130_fd_pr__nfet_01v8[vth] * 1e3
print temp_c vth_mv
echo "codes = 64"
.endc
.end

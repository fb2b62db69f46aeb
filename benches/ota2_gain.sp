ota2 open-loop gain over the output range
.include cells/capbanks.spice

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
xbias ib ibother ibdac vdd 0 bias
xother ibother ibother 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacload ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdut cm inn out ib vdd 0 ota2

* LOAD AS IN INTEGRATOR 2
* B on the driven input, E to s1 held at vcm, and the ADC
xb inn out cap_b
xe cm out cap_e
cadc out 0 2p
cwire out 0 20f

* OUTPUT SERVO
* The inverting input is vcm plus (out - level) filtered at 1e-10 Hz. At DC the OTA is then a follower
* held at the level to within its offset over its gain, and at 1 Hz the servo is open and vac alone
* drives the input.
vlevel level 0 0.9
eerror err 0 out level 1
rservo err slow 1e9
cservo slow 0 1
eservo drive cm slow 0 1
vac inn drive dc 0 ac 1

.control
set worst = 1e3
foreach lev 0.5 0.7 0.9 1.1 1.35
  alter vlevel dc = $lev
  op
  let level = v(out)
  let tail_ua = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  print level tail_ua
  ac lin 1 1 1
  let gain_db = real(db(v(out)/v(inn)))
  print gain_db
  if gain_db < $worst
    set worst = "$&gain_db"
  end
end
let gain_min_db = $worst
print gain_min_db

* INPUT-STAGE HEADROOM AT MID SWING
* stack_v is vcm + Vsg of the pair + Vdsat of the tail, which must stay 50 mV under vdd
* (1.57 V at the lowest supply). BSIM4 reports a PMOS's vgs and vds as positive magnitudes.
alter vlevel dc = 0.9
op
let pair_vsg = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let pair_vsd = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]
let pair_vdsat = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_vsd = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]
let tail_vdsat = abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stack_v = v(cm) + pair_vsg + tail_vdsat
let tail_margin_mv = (tail_vsd - tail_vdsat) * 1e3
print pair_vsg pair_vsd pair_vdsat tail_vsd tail_vdsat stack_v tail_margin_mv

* TAIL CURRENT AGAINST VCM
* BSIM's vdsat lies under the knee in moderate inversion, so the tail's own current is read with vcm
* 50 and 200 mV lower. tail_droop_pct is the current lost from 0.85 to 0.90 V.
let vcm_nominal = v(cm)
set vcm_nominal = "$&vcm_nominal"
alter vcm dc = 0.70
op
let tail_ua = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
set tail_ua_vcm070 = "$&tail_ua"
alter vcm dc = 0.85
op
let tail_ua = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
set tail_ua_vcm085 = "$&tail_ua"
alter vcm dc = 0.90
op
let tail_ua = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let tail_ua_vcm070 = $tail_ua_vcm070
let tail_ua_vcm085 = $tail_ua_vcm085
let tail_ua_vcm090 = tail_ua
let tail_droop_pct = (1 - tail_ua_vcm090 / tail_ua_vcm085) * 100
print tail_ua_vcm070 tail_ua_vcm085 tail_ua_vcm090 tail_droop_pct
alter vcm dc = $vcm_nominal

* UNITY-GAIN FREQUENCY AT MID SWING
ac dec 20 10 100meg
let open_mag = mag(v(out)/v(inn))
meas ac gbw_hz when open_mag=1 fall=1
.endc
.end

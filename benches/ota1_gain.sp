ota1 open-loop gain, bandwidth and input pair
.include cells/capbanks.spice

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
xbias ib ibother ibdac vdd 0 bias
xother ibother ibother 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdut cm inn out ib trima trimb vdd 0 ota1

* TRIM DAC AT THE UNTRIMMED CODE
xdac 0 0 0 0 0 vdd trima trimb ibdac vdd 0 trim_dac

* LOAD AS IN INTEGRATOR 1
* D in series with E and the PCT sampling branch, as seen from v1
* sx needs a DC path, because a failed operating point turns silently into a transient one
xd sx out cap_d
xe sx cm cap_e
rsx sx cm 1e12
cpct out cm 0.18p
cwire out 0 20f

* OUTPUT SERVO
* The inverting input is vcm plus (out - vcm) filtered at 1e-10 Hz. At DC the OTA is then a follower,
* so inn - inp is the input offset, and at 1 Hz the servo is open and vac alone drives the input.
eerror err 0 out cm 1
rservo err slow 1e9
cservo slow 0 1
eservo drive cm slow 0 1
vac inn drive dc 0 ac 1

.control
op
let offset_mv = (v(inn) - v(cm)) * 1e3
let supply_ua = -i(vsup) * 1e6
let tail_ua = @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id] * 1e6
let branch_ua = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm_in_us = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e6
let stage2_ua = -@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
print offset_mv supply_ua tail_ua branch_ua gm_in_us stage2_ua

ac dec 20 1 100meg
let open_mag = mag(v(out)/v(inn))
let open_db = db(v(out)/v(inn))
meas ac dc_gain_db find open_db at=1
meas ac gbw_hz when open_mag=1 fall=1
.endc
.end

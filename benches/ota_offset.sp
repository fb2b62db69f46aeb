ota1 and ota2 input offsets under mismatch

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
xbias ib1 ib2 ibdac vdd 0 bias

* OTA1 WITH THE TRIM DAC AT CODE 32
xota1 cm inn1 out1 ib1 trima trimb vdd 0 ota1
xdac 0 0 0 0 0 vdd trima trimb ibdac vdd 0 trim_dac

* OTA2
xota2 cm inn2 out2 ib2 vdd 0 ota2

* FOLLOWERS
* Unity feedback at DC holds each output at vcm, so inn - inp is the input offset with the
* output at the level the integrators rest at.
vfb1 inn1 out1 0
vfb2 inn2 out2 0

.control
op
let ota1_mv = (v(inn1) - v(cm)) * 1e3
let ota2_mv = (v(inn2) - v(cm)) * 1e3
print ota1_mv ota2_mv
.endc
.end

ota2 loop gain in integrator 2, both clock phases
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.param phase1=1

* SUPPLY, BIAS AND HELD NODES
* s1 is the virtual ground of OTA1 and v1 its output, so both sit at vcm
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vs1 s1 0 {vcm}
vv1 v1 0 {vcm}
xbias ib ibother ibdac vdd 0 bias
xother ibother ibother 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacload ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK LEVELS
* The phases are held at DC, and each early copy shares its phase's line.
vp1 p1d 0 {vdd*phase1}
vp1b p1bd 0 {vdd*(1-phase1)}
vp2 p2d 0 {vdd*(1-phase1)}
vp2b p2bd 0 {vdd*phase1}
rp1 p1d p1 1k
rp1b p1bd p1b 1k
rp2 p2d p2 1k
rp2b p2bd p2b 1k

* OTA2 AND LOOP BREAK
* Middlebrook double injection at the output: vinj in series, iinj into the load side.
xdut cm s2 out ib vdd 0 ota2
vinj vout out dc 0 ac 1
iinj 0 vout dc 0 ac 0

* DC PATHS
* The 1e12 H choke makes OTA2 a follower at DC, so switch leakage at 85 C cannot push the operating
* point off, and it is open from 1 Hz up. The bleed gives the plates floating in p1 a level.
ldc vout s2 1e12
rbleed x cm 1e10

* INTEGRATOR 2
xb s2 vout cap_b
xc1a x ab cap_c1a
xc1c x cm cap_c1c
xc1b bt bb cap_c1b
xsav ab v1 p1 p1b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xsacm ab cm p2 p2b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xsxr x cm p2 p2b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xsbx bt x p1 p1b vdd 0 tgate wn={split_wn} wp={split_wp}
xsbtr bt cm p2 p2b vdd 0 tgate wn={split_wn} wp={split_wp}
xsbbr bb cm p1 p1b vdd 0 tgate wn={split_wn} wp={split_wp}
xsbs bb s2 p2 p2b vdd 0 tgate wn={split_wn} wp={split_wp}

* OUTPUT LOAD
* E back to s1, C into s1 in p2, and the ADC
xe s1 vout cap_e
xc cb ca sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xscr ca cm p1 p1b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xscout ca vout p2 p2b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xsct cb cm p1 p1b vdd 0 tgate wn={side_wn} wp={side_wp}
xscs cb s1 p2 p2b vdd 0 tgate wn={side_wn} wp={side_wp}
cadc vout 0 2p

* WIRE ESTIMATES
cws2 s2 0 20f
cwout vout 0 20f
cwx x 0 5f
cwab ab 0 5f
cwbt bt 0 3f
cwbb bb 0 3f
cwca ca 0 3f
cwcb cb 0 3f

.control
* BOTH PHASES, WORST KEPT
set worst = 1e3
foreach phase 1 2
  if $phase = 1
    alterparam phase1 = 1
  else
    alterparam phase1 = 0
  end
  reset

  op
  let tail_ua = @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let supply_ua = -i(vsup) * 1e6
  let level = v(out)
  print tail_ua supply_ua level

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 1g
  let tv = -v(out)/v(vout)
  set voltrun = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1 1g
  let ti = i(vinj)/(1 - i(vinj))
  let tv = {$voltrun}.tv
  * T = (Tv Ti - 1) / (Tv + Ti + 2), exact for loading in both directions
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_mag=1 fall=1
  meas ac ph_ugf find loop_ph when loop_mag=1 fall=1
  * low-frequency plateau, read at 10 Hz where the choke no longer counts
  meas ac dc_db find loop_db at=10
  let pm = 180 + ph_ugf
  if $phase = 1
    let pm_p1_deg = pm
    let ugf_p1_hz = ugf
    let dc_loop_p1_db = dc_db
    print pm_p1_deg ugf_p1_hz dc_loop_p1_db
  else
    let pm_p2_deg = pm
    let ugf_p2_hz = ugf
    let dc_loop_p2_db = dc_db
    print pm_p2_deg ugf_p2_hz dc_loop_p2_db
  end
  if pm < $worst
    set worst = "$&pm"
    set worst_ugf = "$&ugf"
    set worst_dc = "$&dc_db"
  end
end
let pm_deg = $worst
let ugf_hz = $worst_ugf
let dc_loop_db = $worst_dc
print pm_deg ugf_hz dc_loop_db
.endc
.end

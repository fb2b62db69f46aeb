ota1 loop gain in integrator 1, both clock phases
.include cells/capbanks.spice
.include cells/switch_sizes.spice
.param phase1=1

* SUPPLY, BIAS AND HELD NODES
* vin sits at vcm, and vout is OTA2's output in its own integrator, as in the macro
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vvin vin 0 {vcm}
xbias ib ib2 ibdac vdd 0 bias

* TRIM DAC AT THE UNTRIMMED CODE
xdac 0 0 0 0 0 vdd trima trimb ibdac vdd 0 trim_dac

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

* OTA1 AND LOOP BREAK
* Middlebrook double injection at the output: vinj in series, iinj into the load side.
xdut cm s1 out ib trima trimb vdd 0 ota1
vinj v1 out dc 0 ac 1
iinj 0 v1 dc 0 ac 0

* OTA2 AND B
* E's far end is OTA2's output rather than a held node, because near OTA1's crossover that output
* is inductive and about a third of E's impedance, which moves the feedback factor through D.
xota2 cm s2 vout ib2 vdd 0 ota2
xb s2 vout cap_b

* DC PATHS
* The 1e12 H chokes make each OTA a follower at DC, so switch leakage at 85 C cannot push the
* operating point off, and they are open from 1 Hz up. The bleed gives the plates floating in p1 a
* level.
ldc v1 s1 1e12
ldc2 vout s2 1e12
rbleed x cm 1e10

* INTEGRATOR 1
xd s1 v1 cap_d
xe s1 vout cap_e
xg gb ga sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsgin ga vin p1 p1b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xsgcm ga cm p2 p2b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xsgr gb cm p1 p1b vdd 0 tgate wn={side_wn} wp={side_wp}
xsgs gb s1 p2 p2b vdd 0 tgate wn={side_wn} wp={side_wp}
xc cb ca sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xscr ca cm p1 p1b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xscout ca vout p2 p2b vdd 0 tgate wn={plate_wn} wp={plate_wp}
xsct cb cm p1 p1b vdd 0 tgate wn={side_wn} wp={side_wp}
xscs cb s1 p2 p2b vdd 0 tgate wn={side_wn} wp={side_wp}

* CHARGE DISTRIBUTION OF INTEGRATOR 2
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
cadc vout 0 2p

* WIRE ESTIMATES
cws1 s1 0 20f
cws2 s2 0 20f
cwout vout 0 20f
cwv1 v1 0 20f
cwga ga 0 3f
cwgb gb 0 3f
cwca ca 0 3f
cwcb cb 0 3f
cwx x 0 5f
cwab ab 0 5f
cwbt bt 0 3f
cwbb bb 0 3f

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
  let tail_ua = @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id] * 1e6
  let supply_ua = -i(vsup) * 1e6
  let level = v(out)
  print tail_ua supply_ua level

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 1g
  let tv = -v(out)/v(v1)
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

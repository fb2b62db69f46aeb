.subckt ota2 inp inn out ib vdd vss

* BIAS
* reference diode, its size is shared with the bias block's bench
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copies ib once into the PMOS diode
xmbn pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode, tail, load and cascode bias are ratios of it at the same l
xmbp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* tail, 2x ib, W/L 80 keeps its Vdsat under 70 mV at ss_cold with low res
xmtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* output load, 11x ib as the old sink, wide and long so that it keeps its output resistance
* with 0.27 V across it at vout 1.35 V and vdd 1.62 V
xmload out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=880 l=2 nf=44 ad=127.6 as=133.4 pd=892.76 ps=933.34
* half of ib into the cascode bias diode
xmcp vcp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* vcp sits one NMOS Vgs up, which leaves the pair about 0.15 V across it at ss_cold
xmcn vcp vcp vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* INPUT PAIR
* pfet_01v8_lvt for its low flicker noise, well on the tail to avoid body effect.
* W/L 600 holds Vsg near 0.55 V at ss_cold, so that vcm + Vsg + Vdsat(tail) fits under the supply.
xm1 c1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=24 ad=87 as=94.25 pd=606.96 ps=657.54
xm2 c2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=24 ad=87 as=94.25 pd=606.96 ps=657.54
* cascodes in the pair's well, so the mirror's drain swing does not reach the pair
xmc1 d1 vcp c1 tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmc2 d2 vcp c2 tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74

* MIRROR
* 40/8, long for first-stage gain and for its flicker noise, which reaches the input at gm3/gm1
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* SECOND STAGE
* NMOS common source, so the top of the swing takes headroom from the load alone
xm5 out d2 vss vss sky130_fd_pr__nfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* COMPENSATION
* Rz (about 14 kOhm) puts the zero near the output pole of the integrator's load
xrz d2 rc vss sky130_fd_pr__res_high_po w=0.69 l=30
* 4.2 pF, bottom plate on the output
xcc rc out sky130_fd_pr__cap_mim_m3_1 w=46 l=46
.ends

.subckt ota1 inp inn out ib trima trimb vdd vss

* BIAS
* reference diode, its size is shared with the bias block's bench
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 4x the reference
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* output sink, 6x the reference
xmsink out ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* INPUT PAIR
* 96/4 (384 um2) in weak inversion, because its gm also divides the mismatch of the LVT load
xm1 trima inn tail vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xm2 trimb inp tail vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* LOAD
* LVT, because a standard PMOS diode needs 1.47 V in ss_cold and leaves the pair no drain headroom.
* LVT mismatch is large (about 1.3 mV sigma for a 48/4 pair). At a fixed W/L the share it adds at the
* input falls as 1/L, so 72/6 takes it to two thirds for a mirror pole near 3 MHz, which costs 7 degrees.
* The trim DAC sinks from both drains, so each side carries the branch current plus its DAC share.
xm3 trima trima vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=6 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74
xm4 trimb trima vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=6 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74

* SECOND STAGE
* same current density as the load, so trimb rests at the level of trima (Vsg barely moves from l=2 to l=6)
xm5 out trimb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=2 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32

* COMPENSATION
* Rz (9 kOhm) puts the zero into the left half plane near the output pole. A longer one gains phase
* margin but leaves a slow doublet, which settles too late at 450 ns in ss_cold.
xrz trimb rc vss sky130_fd_pr__res_high_po w=0.69 l=18
* 5.0 pF, bottom plate on the output
xcc rc out sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends

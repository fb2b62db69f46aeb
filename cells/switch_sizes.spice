* SWITCH SIZES
* wn and wp in um, shared by the integrators and the loop benches

* plates on driven nodes, and the reset of x
.param plate_wn=1 plate_wp=2

* S1-side gates of G and C, wn = wp so that the two channel charges cancel at
* mid supply
.param side_wn=1 side_wp=1

* every switch of C1b, the smallest LVT gate
.param split_wn=0.42 split_wp=0.42

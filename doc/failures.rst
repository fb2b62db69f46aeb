Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
went into the circuit or bench.

Second integrator coefficient 4.6% high
---------------------------------------

integ2_coeff read k2 4.6% above 1/160 at tt with a 2/4 um gate between C1b and
x, on first-cut OTAs. The gate opens first, while x sits v1/8 away from vcm,
and about half of its channel charge lands on C1b. The PMOS is twice the NMOS,
so the net charge follows the signal, and against a transfer of only u v1/8 it
is a gain error of several percent. An equal 2/2 gate still read 2.8% high.
The fix is the smallest LVT gate (0.42/0.42 um, wn = wp), which reads 0.07%.
Its on-resistance is harmless there, because it settles C1b against the rest
of x (under 5 ns in ss_cold).

Opening C1b's vcm-side gate first instead was tried and read 2.3% low. Once
that gate is open, C1b hangs between two small parasitics, so the later x gate
still pushes about half its charge onto it, and the plan's order was kept.


Second integrator coefficient 1.9% low with the real clock generator
--------------------------------------------------------------------

With the sky130_fd_sc_hd clock generator in place of ideal phase sources,
integ2_coeff read k2 1.9% low at tt (reltol 1e-5), against 0.07% with ideal
phases of the same timing. Waveforms of one period showed C1b's voltage right
after its x switch opened on p1e, and then moving by 0.7% of the signal when
its 2/4 um vcm-side switch opened on p1. That switch threw 57 mV onto the
floating bottom plate with the generator's edges, against 25 mV with the
ideal ones. Skewing the ideal phases by the generator's own amounts did not
reproduce the loss, so the exact path was not found. Every switch of C1b is
now the smallest LVT gate (0.42/0.42 um), and those of C1a and the x reset
are 1/2 um (the reset still settles 1.6 pF in 19 ns in ss_cold). integ2_coeff
then reads 0.24% low at reltol 1e-4.

Default tolerance too coarse for the coefficient bench
------------------------------------------------------

At the default reltol of 1e-3 the per-period steps of integ2_coeff scattered
by 60 uV rms against 0.6 mV with the first switch sizes, and k2 read 1.2% high
where reltol 1e-5 gave 1.9% low. Moving the whole circuit so that vcm sat at
0 V did not reduce the scatter, so it is not the convergence of the node
voltages. It follows the switch charges, which move with the solver's
placement of each edge of the generator. With the smaller switches the scatter
is 15 uV at the default and 3.5 uV at 1e-4, where integ2_coeff now runs. The
whole-circuit benches stay at the default, because a period costs about 1.2 s
of CPU there (4.4 s at 1e-4), and they average over hundreds of periods.

Clock generator dominates transient cost
----------------------------------------

A whole-biquad period costs 0.1 s of CPU with ideal phase sources and 1.2 s
with the generator, whose sixteen delay cells switch four times a period. The
standard cells are fast in these models (0.28 ns for dlygate4sd3_1 at
ff_hot), so 8 ns of lead and gap needs about 30 cell delays for each clock
edge. A cross-coupled NOR pair or a loop-free line carrying clk would switch
about as many cells. The loop-free line that replaced the pulse loop (below)
costs more, because ngspice evaluates every transistor at every iteration and
the line has more of them (see the simulation cost in the design note).

Clock generator unknown from an all-X start
-------------------------------------------

The first cut sent a pulse down its delay line at each clk edge (an XOR of clk
with a latched phase), and the line's return updated the latch. No gate in
that loop was forced by clk, so from an all-X start the XOR, the line and the
latch kept each other at X, and every phase stayed unknown. The macro has no
reset pin to clear it, so the reset test would fail on every output. The
generator is now a loop-free line carrying clk, with each phase an AND of two
of its taps, and every output is known one line delay after clk is.

Standard-threshold load in OTA1
-------------------------------

The PMOS mirror diode needed 1.47 V in ss_cold, which left the input pair's
drains at about 0.15 V. The load and the second-stage PMOS are LVT, which need
0.85 V there.

OTA1 offset 1.35 mV
-------------------

The LVT load's mismatch dominated the first cut (about 1.2 mV for a 24/2
load). A 48/4 load and a 96/2.5 input pair brought the input-referred sigma to
0.61 to 0.65 mV at tt, just inside the 0.7 mV budget.

OTA1 nulling resistor too long
------------------------------

A res_high_po of l = 25 um gave 92 degrees in ss_cold but a slow pole-zero
doublet that left 0.23% unsettled at 450 ns. l = 18 um balances settling in
ss_cold and ff_hot.

Loop benches without a DC path
------------------------------

With a 1 TOhm resistor as the loop's DC path, switch leakage at 85 C pushed
the OTA1 output to the rail in ff_hot and the unity-gain measure found
nothing. In the gain bench the D to E series node had no DC path, so the
operating point failed and ngspice went on with a transient one. The loop
benches now close DC through a 1e12 H choke, and the floating node gets a
bleed to vcm.

Kit width bins in the trim DAC
------------------------------

The kit bins devices by total width, so a 2 um unit against a 64 um, nf = 32
bit gave a 37:32 ratio. Every ratioed DAC device is now whole 8 um fingers,
above the 7 um bin edge, which gives exactly 32.

Start-up pull-up
----------------

A 0.42/20 pfet stops ngspice at ss with "Pclm not positive", so the pull-up is
0.55 um wide. With its gate on vss it drew 0.54 uA at tt. With its gate on vbn
it is fully on only while the core is dead, and draws 29 nA once it runs.

Beta-multiplier hand formula read 0.69
--------------------------------------

The plain square-law formula leaves out the body effect of the degenerated
NMOS. With the measured body factor, and the core NMOS lengthened from 12 to
20 um, the ratio lies between 0.82 and 1.09 over corners.

Trim DAC output resistance and midscale step
--------------------------------------------

The DAC outputs showed about 7 MOhm at full scale, because the steering
switches sat in triode and the tails followed the outputs, which loads OTA1's
high-impedance node. A cascode biased from a stacked reference diode raised it
to 0.8 to 27 GOhm. Equal switches on every bit gave 0.09 LSB of DNL at the 31
to 32 step, and switches scaled with the bit's fingers bring it to 0.0006 LSB.

Clock generator phase skew
--------------------------

Complements built from NOR and OR gates lagged their phases by 0.39 ns in
ss_cold because of the stacked pull-up. AND and NAND pairs fed from the
latch's two outputs bring the worst skew to 0.19 ns.

Step bench drifting before the step
-----------------------------------

The first step bench took its rest state from one shooting step between two
adjacent periods, which multiplies the scatter of v1 by 1/c = 159. It read
0.21% of drift at tt against the 0.1% bar. Over 30 periods the step is far
better conditioned, but a single one still left a 1.9 mV error in v1 at
ff_hot, which is a ramp of 12 uV a period (0.14%). The first period after the
start also carried a 0.5 mV kick from the clock generator's first edges. The
bench now takes two 30-period shooting steps and lets five periods pass
before its 50-period drift window.

The two-step bench still read 0.154% at ff_hot in the first whole CI run, a
straight ramp of 13 uV a period from a start 0.6 mV away from the computed
rest. Each shooting step set the start to the computed rest x*, but the
first periods kick the state (the clock generator's first edges and the
OTAs leaving their .ic), so period 10 landed at x* plus the kick and never
at x*. The start now moves by x* - x10, which cancels the kick because it is
the same from any nearby start. A `signoff sim` run of step_match at ff_hot
on the schematic then read 0.0193%.

OTA1 offset sigma above its budget in ss_cold
---------------------------------------------

The offset bench (ota_offset, 10 mismatch samples with the trim DAC at code
32) read an OTA1 input offset sigma of 0.718 mV in ss_cold against the plan's
0.7 mV, and 0.638 mV at tt. Threshold differences printed from the same
samples explain every sample to within 12 uV. The LVT load pair (48/4) had
1.3 mV of threshold sigma and reached the input at gm_p/gm_n = 0.43, the same
weight as the 96/2.5 input pair's 0.34 mV.

- A longer input pair alone (96/4) read 0.699 mV in ss_cold, no margin.
- The load at 72/6 (same W/L, so its share falls as 1/L) with the 96/4 pair
  reads 0.521, 0.465 and 0.428 mV at ss_cold, tt and ff_hot. The mirror pole
  falls to about 3 MHz and OTA1's switched-load phase margin with it, from
  70.4 to 63.8 degrees at tt and from 66.8 to 59.8 at ff_hot (`signoff sim`
  of ota1_loop at each corner, schematic).

DC bench reading vin at one instant
-----------------------------------

Once tr_dc took its rest states from the shooting step, it first read vin at
the period-10 sample and gave -0.0093 dB at tt, against +0.0002 dB from the
earlier 600-period bench (both `signoff sim` runs on the schematic). A waveform of the 1.1 V level showed v(vin)
alternating by about 0.8 mV peak to peak from one time step to the next,
which is ringing of the simulator, not of the circuit. The one sample read
0.58 mV high at 1.1 V and 5 uV low at 0.7 V. The shooting step now averages
v(vin) over its 30 whole periods, as the earlier bench averaged over 100, and
tr_dc reads +0.0044 dB.

Sweep input tones read at the pin
---------------------------------

The first run of the two-tone tr_sweep at tt fitted its input tones to
v(vin) sampled once a period, which carries the same ringing. The fit put
the 1 kHz tone at 0.200233 V against the source's 0.2 V and left 97 uV rms
of residual on a clean sine, so f3db read 998.93 Hz. The input tones are now
read at the source ahead of the 1 kOhm resistor, and the same bench reads
1000.10 Hz. The mean current that G draws through the resistor (about 20 nA
at 0.2 V) shifts the gain by only 0.01%.

OTA2 gain at the lowest supply, hot, with fast devices
------------------------------------------------------

`make crossings` found OTA2's open-loop gain at 62.9 dB for vout = 1.35 V at
ff, 1.62 V and 85 C with low resistance, against 70 dB (74.4 dB at ff_hot,
where the supply is 1.98 V). The beta multiplier's current rises as the
resistance falls, so the output device (LVT, 200/2) carries about 75 uA. At
that current it sits in moderate inversion (inversion coefficient near 5)
with a saturation voltage of 0.22 V, and vout = 1.35 V leaves it 0.27 V, so
its output conductance rises tenfold. Three attempts were simulated on a
scratch copy:

- the output device at 320/2: 64.6 dB, and the phase margin at ff_hot fell
  from 61.5 to 58.0 degrees;
- the output sink at 9 times the reference in place of 11: 63.9 dB, 59.4
  degrees;
- both together: 64.8 dB, 56.2 degrees.

Weak inversion at that current needs about ten times the width, which the
Miller loop cannot carry. The case is kept as the row ota2_dc_gain_low_supply
and stood unmet in the pending list until OTA2 got a new output stage.
Revision B (see the design note, OTA2) drives vout from an NMOS common
source with an LVT PMOS current-source load of 880/2 um, which reads 80.0 dB
there (ota2_gain at ff_hot with vdd 1.62 V, schematic, 2026-12-25).

OTA2 revision B's first cut without input headroom
--------------------------------------------------

The first cut of the PMOS-input OTA2 had a 300/1 um pfet_01v8_lvt pair on a
tail of four times ib (160/2 um). At ss, -40 C and 1.62 V with the inputs at
0.9 V the pair needed 0.609 V and the tail's Vdsat was 75 mV, so vcm + Vsg +
Vdsat came to 1.584 V, above the 1.57 V bound. With low resistance the bias
current rises by half, and the stack reached 1.618 V with the tail only 2 mV
above its Vdsat (ota2_gain at ss_cold and ss_cold_lowrc, schematic,
2026-12-25). Gain and phase margin still read well, because the tail was not
yet out of saturation at vout = 0.9 V. The fix halves the tail current to
2 ib on the same 160/2 device and doubles the pair to 600/1, which brings
the stack to 1.504 and 1.537 V. The compensation capacitor then went from
7.2 to 4.2 pF to keep the loop's unity-gain frequency at the old design's.

First drawing of the second integrator far off in its couplings
---------------------------------------------------------------

The first layout that passed DRC and LVS placed every transistor on one line
45 um under the tracks, so the risers of neighbouring switch terminals ran side
by side for some 40 um. The extraction put 6.1 fF from bb to bt (on top of
the per-unit term that every MIM unit carries), 12.7 fF from ab to x and
0.12 fF from ab to bb. The devices are now lifted to the top of their row.

The next extraction still showed 1.3 fF from x to S2 and 0.34 fF from ab to
S2. Most of the first came from the fringe between the C1c and B top plates
across the channel, and the second from ab risers crossing the s2 track and
the s2 bar. A vcm frame on metal4 now runs between the inner block and the B
ring, the s2 bar is cut where ab passes under it, both C1a units share one
ab wire in column 4, and OTA2 stands left of the array so that the s2 track
ends before the ab switches begin. That left 0.06 fF from x to S2 and from
ab to S2.

With those couplings gone, integ2_coeff on the extracted netlist read k2
1.88% low at tt, because the wire on x and bt (which joins x in p1) adds to
the 1.6 pF sharing node. The switched nodes first took the bottom tracks, so
that the switch risers were short, which gave 1.07% low. The tracks are now
split into an upper band for the switched nodes, right under the array, and
a lower band for the rest, with the switches between the bands.

Array wiring that held one C1b unit
-----------------------------------

The first drawing wired only the first C1b unit and the C1a pair beside it,
so a split with more units could not pass LVS. The general wiring failed
twice on the way. The ab bus first took its vias under the C1a top plates,
and Magic's DRC reported via2 within 0.1 um of the MIM layer (capm.8) at
both units. The vias now sit right of the top plate, on the part of the
bottom plate that the top plate leaves free. LVS then found one C1c bottom
plate alone on its own net: with C1a on both of C1b's upper diagonals, the
unit over C1b has no C1c neighbour to link to. A vcm bus under the C1a row
now ties every C1c unit of that row.

A scratch build of the 84-unit split (3 x 8 inner block) needs an x bar in
the channel under the C1b row, and that bar first crossed each C1b's bb tab,
which put 2.08 fF from x to bb in the extraction. The bar is now cut from
the bt tab to the bb tab, and the same build gave 1.44 fF for three C1b
units, against 0.40 fF for the single C1b of the split C1a 2, C1b 1, C1c 13,
B 20.

Coefficient 1.6 to 1.9% low on the drawing of the 84-unit split
----------------------------------------------------------------

The first drawing of OTA2 revision B and the split of 84 units passed DRC,
LVS and both phase-coupling rows, but integ2_coeff on the extracted layout
read k2 1.64% low at tt, 1.57% at ss_cold and 1.88% at ff_hot, against 1%.
On the schematic the same bench reads within 0.3% (Design review, Review of
the second integrator's revision B). The extraction puts 19.8 fF from x and
15.9 fF from bt to the substrate, and bt joins x in p1, so about 36 fF sits
on the 2.4 pF sharing node. The part on x is 0.94 fF for each C1a and C1c
unit, against 0.92 fF in the old drawing, so it comes with the units' metal
(tabs, bars and exits) rather than with one long wire. A scratch copy of
the tt deck with those two capacitors taken out read 0.25% low over its
first two ramps, against 1.64% low from the same two ramps with them, which
is the 0.04% per fF that the ratio gives. The old split carried about as
much of this capacitance for its 1.6 pF, but
its C1b of one unit made the couplings that raise k2 (ab, x and bt into bb
and S2, ab into x) three times as heavy. By the weights of the coupling
table in the design note they raised k2 by about 1.7% there and cancel
the loss, and by about 0.9% here, which leaves the shift that was read.

A scratch build with the bt bus on metal2 and the bb bus on metal1 took
only 0.3 fF off bt's capacitance to the substrate and added 3.2 fF to vcm,
so that swap is no lever.

Capacitance from x or bt to any node that stands still over the period is
reset with x in p2 and shares v1's charge in p1 exactly as C1c does. The
review of the compensated split (Design review, case 38 onwards) counted the
whole wiring of the sharing node, about 58 fF, as 0.41 unit of C1c at tt.
B of 59 units in place of 60 raises k2 by 1.7%, and the whole `signoff run
signoff/integ2.toml -j 3` (2026-12-25, extracted layout) read k2 0.027%
above 1/160 at tt, 0.099% above at ss_cold and 0.211% below at ff_hot. That
serves the filter's response, but the row holds the extracted k2 within 1%
of its own capacitor-ratio value, which with B of 59 is 1/157.33, and there
the reading is unchanged (1.64%, 1.57% and 1.87% low). The coefficient rows
therefore stay in the pending list. They need at least 17 fF less metal on x
and bt, or a larger sharing node, after which B is set again.

Planted damping fault no longer applied
---------------------------------------

The fault check of the clean-clone CI run of 2026-12-25 (commit 376544a)
stopped with an error, because the planted damping fault still patched a
bank table with unit counts in scripts/capbanks.tcl. The counts had moved to
lib/biquad.tcl earlier, so the hunk no longer matched, and no test applied
the patches outside signoff. The fault is now a wrong key in the bank table
(E's bank typed with D's count). A faults-only run on a clean clone applied
it, and integ1_e read 29.3% low at tt, ss_cold and ff_hot.

Layout script reused the previous run's cell
--------------------------------------------

Magic's `load` reads an existing integ2.mag from the working folder, so a
second run of the layout script painted over the first run's geometry and
DRC reported errors from shapes that the script no longer drew. The script
now deletes the file before it loads the cell. Its own procedure named
`snap` also shadowed Magic's command of that name, which the kit's
generators call, and is now `grid_snap`.

dlygate4sd3_1 has no valid model at ss
--------------------------------------

The first loop-free line used 34 dlygate4sd3_1 cells, and its ss_cold
figures looked comfortable (width 491.8 ns). That cell is the only one in the
library with a pfet_01v8_hvt of W 0.42 and L 0.5 um, and at ss this model bin
is a fatal model error (negative Pclm and Dsub) that ngspice reports only with
its model check on. With the check off the cell ran faster in ss_cold than at
tt (0.287 against 0.384 ns a cell), so every ss figure of that line was
invalid. With the kit's slow Liberty, OpenSTA gave the same line a width of
475.3 ns (ss_100C_1v60) and 475.8 ns (ss_n40C_1v60) against 480 (design
review, case 20). The line is now
clkdlybuf4s50_1, whose devices (W 0.82 and 0.65 um at L 0.5 um) run at ss
with the model check on and no error. A plain ngspice run of the whole
generator at ss, -40 C and 1.62 V with the check on gives only warnings
(negative Eta0 in an nfet bin of the line cells and drivers), which ngspice
accepts.

Generator cells without junction areas
--------------------------------------

The kit's SPICE netlists of the standard cells carry no ad, as, pd or ps and
no wiring, so the bare cells ran about a third fast. At ff, -40 C and 1.98 V a
chain of bare dlygate4sd3_1 cells took 0.246 ns a cell, and one of cells
extracted from the kit's layout with 1 fF a net took 0.384 ns, so the line
was longer than it needed to be. `make netlists` now extracts the used cells
from the kit's layout in Magic (scripts/extract_cells.tcl, with junction areas
and every coupling capacitance), and the generator's netlist carries an
estimated wire load on every inner net. The taps were derived again on these
netlists.

Magic writing next to the kit's layout
--------------------------------------

The first extraction script changed Magic's working folder after the first
cell, and Magic then wrote the later cells' .ext files beside the kit's .mag
files. Those files were removed. The script now sets Magic's extraction path
and working folder to its own build folder before every cell.

AND and NAND drivers skewed at the slow corner
----------------------------------------------

Each phase comes from an and2 and its complement from a nand2 on the same
two nets. The and2 has a second stage, and with and2_1 its rising output
lagged the nand2's falling one by 0.34 ns in a scratch OpenSTA run with the
kit's ss_n40C_1v60 Liberty, against the 0.3 ns limit. The phases then took
and2_2, whose larger output stage brought the skew to 0.14 ns there (logic
bench, slow corner) and 0.151 ns in ss_cold in ngspice, under the bench's
light load of that time. The macro's own load later called for and2_4 and
nand2_2 (see the note on complement skew below).

Clock tree over the generator's line
------------------------------------

With clk as a real clock in the flow's constraints, clock-tree synthesis took
line01, which feeds three tap cells, for a clock net to buffer, and stopped
on the dont_touch inverter (ODB-0370). The flow now sees a virtual clock, and
only the timing runs after routing make clk a real clock.

Gap read through the early input of an AND
------------------------------------------

The first data checks on the driver outputs gave a gap near zero, because STA
timed p2's rising edge through its early input, which only lets the AND
switch when the late tap has arrived. Each clk edge is now timed in its own
run, with the arcs disabled that cannot start or end a phase at that edge.

Derate without reconvergence credit
-----------------------------------

With a virtual clock the 5% derate counted the shared start of the line fast
on one side of a check and slow on the other, and the fast corner read
-0.23 ns before placement. The timing runs now make clk a propagated clock,
so OpenSTA removes that pessimism for the shared cells.

Trim device started from one shooting step
------------------------------------------

The first transistor device of the trim search restarted the biquad from the
start that one shooting step gives (benches/shooting.ngspice) and averaged
eight periods after five. At code 32 on mismatch sample 1 at tt, vout then
fell by 5.4 uV a period and its average read 1.22 mV, against 0.71 mV at
rest. The step moves the start by the whole error found at period 10, which
takes the ideal equation's first ten periods as unity. Over ten periods that
matrix turns the state by 0.06 rad and shrinks v1 by 9%, so about a tenth of
the 8.4 mV error on v1 was left. The device now divides the correction by
the matrix to the tenth power. From that start, vout sampled in p1 stayed
within 7 uV of its rest value over 60 periods, and the whole-period averages
agreed within 25 uV with a run started after two shooting steps, at about
half the cost. The other benches keep the file's own step, because they
either read the extrapolated rest state or take a second step.

First integrator's leak from the ramps
--------------------------------------

The model bench first fitted the first integrator's finite-gain leak l1 from
the ramps together with g, c, e and the offset, with v1 started 0.1 V on
either side of vcm. At tt it read l1 = -9.1e-6, where (g + c) / A1 with
OTA1's gain of 83 dB is +0.9e-6, and the term moved g and c by -0.08% and
-0.18%, so the model's DC gain read +0.0088 dB against +0.0001 dB on the
transistors. Over four short runs the leak's column follows the levels of
vout and vin, and a leak of 1e-6 moves v1 by 0.1 uV a period, close to the
fit's residual. The fit now leaves l1 out (g, c and e then read +0.017,
+0.012 and -0.021% from the same ramps), and l1 = (g + c) / A1 comes from
OTA1's open-loop gain at 1 Hz in the trim bench, at the run's temperature.

OTA1's gain read from a follower
--------------------------------

The trim bench first took OTA1's gain from the follower's error at vcm -50 mV
and +50 mV. It read -48,000, because the input's common mode moved with the
input and the offset's dependence on it was larger than the 8 uV of the gain
error. The bench now closes the loop through a servo at 1e-10 Hz, as the
OTA gain benches do, and reads the gain at 1 Hz at a fixed common mode.

Trim offsets from transient runs at each code
---------------------------------------------

The offset bench first ran the two integrators at codes 0, 32 and 63, one
transient of five periods each. At code 0 the first integrator's steps read
-1239, -730 and -431 uV, still settling from the operating point, where
about +100 uV was expected from the trim step, while codes 32 and 63 were
steady from the first step. Three codes at each of three temperatures would
also have cost 45 periods at reltol 1e-4. The code shape now comes from
OTA1 as a follower at DC over all 64 codes, and b1 moves by (g + c) times
the change of OTA1's offset. At tt on sample 1 that gives -95.7 uV from
code 32 to 63, against -94.3 uV from the transient runs.

Complement skew under the macro's own switch load
-------------------------------------------------

The nonoverlap bench first loaded each phase with four 1/1 um gates and
20 fF, and read a skew of 0.151 ns in ss_cold. In the macro p2b carries
8.42 um of PMOS gate, the top level's 30 fF and integ2's extracted tracks,
about twice that load. With the bench moved into the whole macro at rest, the
skew is 0.340 ns in ss_cold (p2b rising after p2 falls), against 0.3 ns. A
complement rises through one 1 um PMOS of its nand2_1, because the other
input is still high.

The bench keeps the macro's load, and the drivers were changed. nand2_2
complements alone brought the rising edges together but let each complement
fall up to 0.314 ns before its and2_2 phase rose. With and2_4 phases and
nand2_2 complements the worst skew is 0.145 ns (ss_cold_lowrc), and 0.144 ns
in ss_cold. The logic bench and the flow now load each phase with the
macro's own load in place of 36 fF.

OTA1's loop with vout on a source
---------------------------------

ota1_loop held vout on an ideal source. Closing the loop through OTA2 in its
own integrator raised the worst margin from 59.8 to 73.2 degrees at ff_hot,
because OTA2's output is inductive near OTA1's crossover (1.26 kOhm at +29
degrees at 2 MHz, tt) and lowers the feedback factor through D. The bench now
keeps OTA2, B and the ADC load on vout.

Clock phases moving vout within the period
------------------------------------------

In the first drawing of integ2, p1 and p2eb each coupled 0.53 fF into S2 in
the extracted netlist. The s2 track ran in the lower band among the phase
tracks, and the switch gates took their contacts on the top, so their gate
bars and risers passed the summing-node terminals. Each 1.8 V edge put about
0.96 fC into B and stepped vout by about 0.48 mV. The charge nets to zero
over a period, so the coefficient row passed, but the trim_step deck at tt,
code 32, read vout 0.83 mV lower in p1 than in p2, and the excursion bench
read the period average 0.42 mV above the ADC's sample (0.33 mV at ss_cold,
0.52 mV at ff_hot). The s2 track now lies in the upper band with bb, bt, x
and ab behind the vcm and vss guards, the switch gates are driven from the
phase side, and the switches on s2, x and bb carry contacts and metal1 over
20% of their source and drain. The largest phase now couples 0.028 fF into
S2 and 0.033 fF into x, and the excursion reads -0.025 to -0.035 mV.

CI over its 120-minute limit on a slower host
---------------------------------------------

The landing CI of 2026-12-25 stopped at its 120-minute limit, and a
clean-clone run on an 8-core 2.0 GHz host timed out inside signoff. The
integ2 configuration alone took 33 minutes there against 16 before, and
tr_sweep, one transient of 1,047 whole-biquad periods, ran past its own
90-minute limit. Each run folder's files gave about 64,000 s of run time for
the biquad's benches, 25,000 s of it in the thirty model runs, and a
whole-biquad period cost 5.6 s of CPU on an idle core and 7 to 8 s with
every core busy. The budget had been set on a host about twice as fast, and
three quarters of every period was the generator's 33-cell delay line, even
in the block benches, which only need its phases.

The block benches (integ1_coeff, integ2_coeff, trim_step and the model's
integrators and offsets decks) now keep the generator's drivers and the
cells around each tap and feed the rest of the line from two pulses timed at
the deck's own corner (see the design note, Benches). tr_sweep runs four
concurrent segments over half of each quarter of its common period,
step_match rests after one shooting step in place of two, and the
configurations run side by side. A first rerun with whole quarters and two
shooting steps ran whole-biquad periods at about 12 s each with eleven to
thirteen runs on the eight cores, so step_match would again have passed its
time-out, and it was stopped after 44 minutes. The next run kept inside
step_match's time-out, but tr_dc at ss_cold passed its own 20 minutes, which
had been set on the faster host, and the whole run took 115 minutes. tr_dc,
excursion and power now have about twice their time on this host,
step_match runs its block benches beside its transistor step, the
generator's bench starts earlier, and integ1_coeff is shorter.

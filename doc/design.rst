Design note
===========

mulberry-lowpass is a single-ended second-order switched-capacitor
Butterworth low-pass (K = 1, Q = 1/sqrt2, f0 = 1.00 kHz) clocked at 1 MHz. It
is a Fleischer-Laker biquad with E-type damping. The second integrator uses
charge distribution with partial charge transfer, as in "Capacitance Reduction
Technique for Switched-Capacitor Circuits Based on Charge Distribution and
Partial Charge Transfer" (Sections 3.1 and 3.2), so that its per-cycle
coefficient of 1/160 needs no ratio above 20:1.

Filter synthesis
----------------

With n counting clock periods (p1, then p2) the two integrators obey

::

    vout[n] = vout[n-1] + k2 v1[n-1]
    v1[n]   = v1[n-1] + g vin[n] - c vout[n] - e (vout[n] - vout[n-1])

where g = G/D, c = C/D, e = E/D and k2 is the PCT coefficient. Eliminating v1
gives

::

    H(z) = g k2 z^-1 / (1 + (k2 c + k2 e - 2) z^-1 + (1 - k2 e) z^-2)

The prototype poles are s = w0 (-1/(2Q) +- j sqrt(1 - 1/(4Q^2))), and mapping
them by z = exp(sT) with w0 T = 2 pi 10^-3 gives a pole radius r = 0.995567
and angle 4.4429 mrad. Matching the denominator to 1 - 2 r cos(angle) z^-1 +
r^2 z^-2 gives

- k2 e = 1 - r^2 = 8.846e-3
- k2 c = 2 - 2 r cos(angle) - k2 e = 3.932e-5

The design takes k2 = 1/160. Then c = 6.291e-3 = 1/158.95 and e = 1.4154. With D =
159 units these round to C = 1 and E = 225, and K = 1 sets G = C = 1.

The PCT network shares v1 over C1a and C1b || C1c in p1, so node x moves
C1a/(C1a + C1b + C1c) of v1, and only C1b's charge reaches B in p2:

::

    k2 = C1a C1b / ((C1a + C1b + C1c) B) = 2 x 1 / (16 x 20) = 1/160

The largest ratio in the second integrator is B to C1b, exactly 20:1.

.. list-table:: Unit counts (unit cap_mim_m3_1, 6.92 x 6.92 um, 0.100 pF)
   :header-rows: 1

   * - Capacitor
     - Units
     - Role
   * - G
     - 1
     - vin into S1, sampled in p1, non-inverting
   * - C
     - 1
     - vout into S1, delay-free inverting, read in p2
   * - E
     - 225
     - vout into S1, unswitched damping
   * - D
     - 159
     - first integrating capacitor
   * - C1a
     - 2
     - PCT sampling capacitor, sees v1 in p1
   * - C1b
     - 1
     - split part transferred to S2 in p2
   * - C1c
     - 13
     - split part reset in p2
   * - B
     - 20
     - second integrating capacitor

Evaluating H(z) with these counts (lib/biquad.tcl, checked by
tests/biquad.test) gives f3db = 1000.4 Hz, 0.000 dB at DC and -40.0 dB at
10 kHz. This is the ideal difference equation, not the model or the
schematic.

Switching
---------

In p1, G samples vin, C is reset, and C1a shares v1 with C1b || C1c on x. In
p2, G and C dump into S1, C1b dumps into S2 with its plates swapped, and C1a
and x are reset. Both integrators settle within p2 (vout first, v1 following
through C and E), so vout is valid during p1, when the ADC samples it.

- Every capacitor keeps its bottom plate (metal3) on a driven node. Node x
  sees only top plates, switch junctions and wire.
- The switches that open first in each phase are on the early copies (p1e,
  p2e). For G and C they are the vcm- and S1-side gates. For C1b it is the
  gate between C1b and x, because the plan keeps the noise sampled on C1b at
  its smallest that way.
- Every switch of C1b is the smallest LVT gate (0.42/0.42 um, wn = wp). The
  charge that C1b carries is only u v1/8, so a fraction of a femtocoulomb of
  switch charge that follows the signal is a percent of k2 (see the design
  failures).
- The S1-side gates of G and C are 1/1 um with wn = wp, so the channel
  charges of the two devices cancel at mid supply and the injected offset
  stays inside the trim range. The rest are 1/2 um.

The sizes are set once, in cells/switch_sizes.spice, which the integrators,
the OTA loop benches and the switch bench include.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - mulberry_lowpass
     - vin vout vcm clk trim0..trim5 vdd vss
     - the macro
   * - integ1
     - vin vout v1 vcm, eight phases, ib1 trima trimb vdd vss
     - G, C, D, E, OTA1 and switches
   * - integ2
     - v1 vout vcm, eight phases, ib2 vdd vss
     - PCT network, B, OTA2 and switches
   * - ota1, ota2
     - inp inn out ib (trima trimb) vdd vss
     - two-stage Miller, NMOS input pair, LVT PMOS load, cap_mim_m3_1 Cc with
       a res_high_po nulling resistor
   * - tgate
     - a b en enb vdd vss (wn, wp)
     - nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35 um
   * - bias
     - ib1 ib2 ib3 vdd vss
     - beta multiplier (K = 4, res_high_po) with start-up; 5 uA to each OTA
       and 0.5 uA to the DAC at tt
   * - trim_dac
     - code0..code5 outa outb ib vdd vss
     - 6-bit binary-weighted current steering, cascoded, LSB ib/20
   * - nonoverlap
     - clk, eight phases, vdd vss
     - 45 sky130_fd_sc_hd cells, from rtl/nonoverlap.sv

The eight phases are p1 p1b p1e p1eb p2 p2b p2e p2eb, in that order. The
estimated wire loads are placed in the level above each block (S1 and S2
20 fF, x 5 fF, each switched plate 3 to 5 fF, each phase line 30 fF).

Trim
----

Each DAC bit steers its current to trima or trimb, so the total is constant
and the code is monotonic. Code 32 is the untrimmed code and leaves outa one
LSB above outb. A higher code moves vout down.

Clock generator
---------------

The generator is a loop-free line of 34 dlygate4sd3_1 cells that carries clk
itself. Two taps set the timing: line13 (the early tap) and line34 (the late
tap). Every phase is an AND of two nets and its complement the NAND of the
same two nets, so the pair switches on the same input edge.

.. list-table:: Phase drivers
   :header-rows: 1

   * - Phase
     - Inputs
     - Rises at
     - Falls at
   * - p1, p1b
     - line13, line34
     - line34 rising
     - line13 falling
   * - p1e, p1eb
     - clk, line34
     - line34 rising
     - clk falling
   * - p2, p2b
     - not line13, not line34
     - line34 falling
     - line13 rising
   * - p2e, p2eb
     - not clk, not line34
     - line34 falling
     - clk rising

The early copies therefore open on the clk edge and the main phases one
early-tap delay later (cells 1 to 13). The other family closes after the late
tap, so the gap is the delay of cells 14 to 34, plus or minus one inverter
because the p2 family takes inverted taps. Both clk edges travel the whole line
once, so each of the 34 cells switches twice a period and the eight drivers
and three inverters twice each, 90 cell transitions a period in all.

Leaving X
~~~~~~~~~

There is no loop and no storage in the generator. Every net is clk delayed by
a fixed number of cells, so every output is known one line delay after clk is,
from any start and in a four-state simulator too. The first cut's pulse loop
(see the design failures) had no such path, and the macro has no reset pin.

We checked this in Icarus from an all-X start with clk unknown for the first
100 ns and then toggling at 1 MHz:

- with the kit's functional models (zero delay), every output was known at
  100 ns, the moment clk was;
- with SDF delays written by OpenSTA from the ff_n40C_1v95 and ss_n40C_1v60
  Liberty, every output was known by 112 ns and 137 ns.

These runs were made once while designing and are not yet a committed bench.

Tap arithmetic
~~~~~~~~~~~~~~

The limits are a gap of 5 ns and an early lead of 3 ns at every corner.
Of the single-input cells we compared (dlygate4sd2_1 and 4sd3_1,
clkdlybuf4s25_1 and 4s50_1, dlymetal6s6s_1, clkinvlp_2, inv_1),
dlygate4sd3_1 gives the most delay per transistor, and in the kit's SPICE it
is fastest at ff_hot. We sized the line for the fast crossing
of the specification's ranges (ff at -40 C and 1.98 V), where a ten-cell chain
in ngspice gave 0.246 ns a cell against 0.274 ns at ff_hot. There, 13 cells
give a lead of about 3.2 ns and 21 cells a gap of about 5.2 ns. The crossing
itself has not been run with the bench yet.

Note that the kit's long-channel hvt pfet in this cell sits in a model bin
that is flagged (negative Pclm) at ss, and the cell is faster in ss_cold than
at tt. The slow corner therefore does not set the width of the line.

.. list-table:: nonoverlap bench on the schematic (``signoff sim signoff/mulberry.toml nonoverlap --corner CORNER``)
   :header-rows: 1

   * - Corner
     - Gap (ns)
     - Early lead (ns)
     - Width (ns)
     - Skew (ns)
     - Delay a cell (ns)
   * - tt
     - 8.094
     - 4.994
     - 491.6
     - 0.090
     - 0.384
   * - ss_cold
     - 6.109
     - 3.735
     - 491.8
     - 0.231
     - 0.287
   * - ff_hot
     - 5.832
     - 3.576
     - 493.9
     - 0.077
     - 0.275

The delay a cell is the early lead divided by 13. The skew is largest in
ss_cold, where the AND's output stage lags the NAND.

Cost
~~~~

A period of the whole biquad costs more with this generator than with the
pulse loop. ngspice evaluates every transistor at every iteration, switching
or not, and the line holds 272 transistors against 128 in the loop, which
used its 16 cells twice per clk edge. The generator now has 318 transistors
and the rest of the macro 94. Any generator that clk must force cannot reuse
its line within an edge, because the line's input would have to be held by
clk at one level, and then the edge into that level gets one pass only. A
clk-forced generator therefore needs the whole lead plus gap as loop-free
delay. The figures are in the simulation cost section below.

Noise
-----

The noise bench gives an estimate, because .noise sees no sampled charge. Its
figures below are from `signoff sim` of the noise bench at each corner on the
schematic (2026-12-24, after the OTA1 load change), in uV in band:

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - OTA1
     - 14.5
     - 12.6
     - 16.9
   * - OTA2
     - 34.0
     - 28.7
     - 39.9
   * - kT/C of G and C
     - 17.0
     - 14.9
     - 18.5
   * - C1b's sampled charge
     - 50.8
     - 44.8
     - 55.5
   * - In band
     - 65.1
     - 56.7
     - 72.8

The 50 uV stretch is unmet at every corner. The two large terms both come
through the charge sharing. k2 = (C1a/Ctot)(C1b/B), and with C1b/B at the
1:20 limit, C1a/Ctot must be 1/8, so OTA2's input noise reaches v1 with a gain
of eight whatever the unit counts. Only a quieter OTA2 lowers that term. The
charge that C1b samples twice a period goes into B, and with the whole split
scaled its term falls as 1/sqrt(C1b). By that scaling, C1b of 3 units (C1a 3,
C1c 18, B 60, 84 units) gives about 50.3 uV in band at tt, and C1b of 4 units
(112 units) about 48.1 uV.

One attempt at the stretch was simulated and not kept. It had C1b and C1a of
4 units, C1c 24 and B 80, the C1a and x-reset gates at 2/4 um and C1b's four
gates at 1.68/1.68 um. On the schematic, before the OTA1 load change, it gave:

- noise 48.1 uV at tt, 41.6 at ss_cold and 54.6 at ff_hot, so the stretch
  still missed at ff_hot;
- k2 0.38% low at tt (integ2_coeff), against 0.24% with the kept split;
- OTA2's switched-load phase margin at ff_hot 55.8 degrees against 61.5,
  0.8 degrees above its limit, because B of 8 pF loads vout;
- integ2 at 112 units in place of 36, and the filter at 498 in place of 422
  (18% more capacitor area), with the same power.

A plain second integrator of the same coefficient needs 161 units, so the
attempt would also have given up most of the 125 units that the partial
charge transfer saves. The split stays at C1a 2, C1b 1, C1c 13 and B 20.

Offsets under mismatch
----------------------

The ota_offset bench holds each OTA as a follower at vcm (OTA1 with the trim
DAC at code 32) and prints its input offset for 10 fixed-seed samples at each
corner. From `signoff sim ... ota_offset --samples 10` on the schematic
(2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - OTA1 offset sigma
     - 0.465 mV
     - 0.521 mV
     - 0.428 mV
     - 0.7 mV at most
   * - OTA2 offset, mean and 3 sigma
     - 1.73 mV
     - 1.78 mV
     - 1.99 mV
     - 6.25 mV at most

The untrimmed output offset of the whole biquad under mismatch comes from
trim_step with 5 samples at tt (`signoff sim signoff/mulberry.toml trim_step
--corner tt --samples 5`, schematic, 2026-12-24). The offset at code 32 ran
from -1.50 to +3.75 mV (sigma 2.2 mV), and the headroom (the reach on the
side that the offset needs, less the offset) from 12.55 to 16.19 mV against
the row's 0 mV.

The coefficients under capacitor mismatch were run once at tt with 3 samples
each (`signoff sim ... integ1_coeff --samples 3` and `... integ2_coeff
--samples 3`, schematic, 2026-12-24). g read -0.085 to +0.036% from G/D, c
-0.089 to +0.129% from C/D, and e -0.033 to -0.024% from E/D, so G/C, the
DC gain, moved by at most 0.2% (0.02 dB). k2 read 0.081 to 0.152% below
1/160, against 0.242% for the nominal run. These are one-off runs with no
row.

OTA2's limit is what the swing budget leaves for v1 (8 Vos2 within 50 mV).
OTA1's is the plan's input sigma for a 3-sigma untrimmed output within
+-8 mV. The load of OTA1 was lengthened to meet it (see the design failures).

Benches
-------

Every whole-circuit bench starts in p2 with .ic on every floating node (S1,
S2, x and each switched plate), feeds vin and clk through 1 kOhm with 1 ns
edges, and loads vout with 2 pF. Rest states come from shooting over 30
periods (benches/shooting.ngspice, which every such deck sources). From v1
and vout at periods 10 and 40 of a short run, the ideal difference
equation's 30-period matrix gives the fixed point, and the deck moves its
start by the correction. The step bench takes two such steps, the DC bench
one at each level and the trim bench one for each code. The simulator rings
on vin by up to 0.4 mV from one time step to the next, so the input level is
averaged over the 30 periods.

- tr_sweep: one transient with tones of 0.2 V at 1 kHz and 0.1 V at 2 kHz,
  whose common period is 1,000 clock periods. It starts at the circuit's own
  rest state (one shooting step at vin = vcm, which carries the offset) plus
  the ideal equation's steady state for both tones. After 5 periods, one
  common period of vout, sampled once a clock period, is fitted with its dc,
  both tones and the ideal equation's decaying pole pair, which takes up what
  is left of the start. The input tones are read at the source. f3db comes
  from the line through the two points on log(|H|^-2 - 1) against log f,
  which is straight for a Butterworth response, referred to the nominal
  K = 1. The corner follows the 1 kHz gain almost alone.
- tr_dc: the rest output at vcm +- 0.2 V, one shooting step each. The offset
  is common to both levels and cancels.
- integ2_coeff: four 20-period ramps with v1 at +-0.1 V and vout starting on
  either side of vcm, fitted as dvout = k2 (v1 - vcm) - leak (vout - vcm) +
  offset.
- integ1_coeff: the first integrator with OTA1, the trim DAC at code 32 and
  integ2 as its load, behind the clock generator, over four 12-period runs of
  known vin and vout (vout steps once a period in p2, as OTA2 moves it),
  fitted as dv1 = g (vin - vcm) - c (vout' - vcm) - e (vout' - vout) + offset,
  where vout' is the level that vout settles to in p2. At tt on the schematic
  (`signoff sim`, 2026-12-24) it reads g, c and e 0.024%, 0.012% and -0.026%
  from G/D, C/D and E/D, an offset of 8.8 uV a period and a fit residual of
  0.05 uV, in 3.8 CPU-minutes at reltol 1e-4. At the default tolerance it
  costs 1.0 CPU-minute but reads g 0.28% low, a tolerance artefact.
- noise: the estimate that .noise allows. OTA1's input noise reaches vout
  times (1 + G/C), OTA2's reaches v1 times 8 and vout through the shaping of
  v1. The part above the band is folded flat into 0 to fs/2. The sampled terms
  of G and C (4 kT u a period at S1) and of C1b (2 kT u a period into B) are
  added.

Simulation cost
---------------

The CPU cost of a whole-biquad clock period was measured here with the power
bench at tt, which simulates 30 periods of the whole macro with every block as
transistors:

- 36 s of CPU on an idle machine and 49 s with all eight cores busy, so 1.2
  to 1.6 s a period at the default tolerance with a 10 ns step limit;
- 3.2 s for the same 30 periods with ideal phase sources in place of the
  clock generator, which is 0.1 s a period;
- 132 s at reltol 1e-4, which is 4.4 s a period.

The clock generator costs about nine tenths of every whole-circuit run (see
the design failures), so every bench is budgeted in clock periods. The CPU
times below come from one `signoff sim signoff/mulberry.toml BENCH --corner
tt --out build/signoff/BENCH_tt` run each (tr_sweep with --out
build/signoff/tr_sweep_source_tt), timed with `time` as user time of ngspice
and the post-processing together. Other simulations kept six to eight of the
eight cores busy meanwhile. All are on the schematic.

.. list-table:: Bench budgets and CPU time at tt
   :header-rows: 1

   * - Bench
     - Corners
     - Clock periods
     - CPU at tt
   * - tr_sweep
     - tt
     - 41 + 1,006
     - 860 s
   * - step_match
     - 3
     - 2 x 41 + 456
     - 467 s
   * - integ2_coeff
     - 3
     - 4 x 22 (second integrator alone, reltol 1e-4)
     - 226 s
   * - trim_step
     - 3
     - 3 x 41
     - 114 s
   * - tr_dc
     - 3
     - 2 x 41
     - 70 s
   * - power
     - tt
     - 30
     - 34 s
   * - trim_dac
     - 3, three samples at tt
     - DC levels by transient, no clock
     - 44 s
   * - nonoverlap
     - 3
     - 3 (clock generator alone, 0.1 ns steps)
     - 38 s
   * - bias_startup
     - 3, three ramps
     - no clock
     - 4 s
   * - noise, tgate, ota1_gain, ota2_gain, ota1_loop, ota2_loop
     - 3
     - operating point, AC and .noise
     - 1 to 2 s each

The three benches that were shortened read as follows at tt, before and
after. The earlier tr_dc and integ2_coeff were run again with `signoff sim`
(--out build/signoff/tr_dc_old_tt and integ2_coeff_old_tt). The earlier
tr_sweep figure is the tt run inside the first whole CI run and was not run
again.

.. list-table:: Shortened benches at tt, schematic
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - tr_sweep
     - 993.6 Hz from two sines of 1,253 and 1,152 periods, 46 minutes in CI
     - 1000.10 Hz from two tones in one run of 1,047 periods, 860 s
   * - tr_dc
     - +0.0002 dB from 2 x 300 periods, 535 s
     - +0.0044 dB from 2 x 41 periods, 70 s
   * - integ2_coeff
     - 0.2422% (k2 = 0.0062349) from 4 x 42 periods, 466 s
     - 0.2457% (k2 = 0.0062346) from 4 x 22 periods, 226 s

- tr_sweep now reads 0.26 Hz below the ideal equation's 1000.36 Hz. The
  earlier sines started at the ideal state, so the offset's ringing entered
  a fit over one tone period and read the corner low. In the new run the fit found 1.8 mV of ringing left from the start
  at its first sample and took it out with the pole pair. Read against
  v(vin) in place of the source, the same run gave 998.93 Hz (see the design
  failures).
- tr_dc moved by 0.0042 dB, which is 0.19 mV on the 0.4 V span. The earlier
  bench averaged periods 200 to 300, where the start still rang by
  millivolts (its low level sat 2.6 mV below the rest output), and relied on
  that ringing being equal at both levels. A scratch copy of the new bench
  with three shooting steps at each level (build/signoff/tr_dc_rounds_tt)
  found the rest output within 20 uV from step to step, which is +0.0043 dB,
  so one step is enough for a figure held to 0.1 dB.
- integ2_coeff moved by 0.0035 points of error_pct, and its fit residual
  fell from 3.5 to 2.1 uV rms. Both are far inside the 1% row.

The first whole CI run on a clean clone (.ci/run, 2026-12-24, 8 cores) took
55 minutes of wall time, 3,314 s of it in signoff's spec check. signoff
starts the benches eight at a time in the order of the rows, so tr_sweep,
whose row comes eighth, started after 9 minutes and then ran alone for most
of its 46 minutes. Its two sines of about 1,200 periods at 1.2 s each set the
CI time, which is above the specification's aim of 30 minutes. The clock
generator, nine tenths of each period's cost, is where it would shrink most.

The loop-free clock generator was measured against the pulse loop with the
power bench at tt, each pair run side by side on a machine shared with other
work (load average 5 to 9), so the two runs of a pair saw the same load:

.. list-table:: power bench at tt, CPU of ``signoff sim signoff/mulberry.toml power --corner tt``
   :header-rows: 1

   * - Run
     - Pulse loop (s)
     - Loop-free line (s)
   * - first pair
     - 27.1
     - 37.1
   * - second pair
     - 36.2
     - 40.3

Two more pairs of the same decks run directly in ngspice read 30.6 against
43.8 s and 33.6 against 51.2 s of analysis time. Both generators take about
47,800 Newton iterations for the 30 periods, so the rise follows the
transistor count (412 against 332 in the whole macro, about 24%). The loop-free
line costs 1.2 to 1.4 s a period under that load, against 0.9 to 1.2 s for the
pulse loop. The power figure is 240.6 uW against 240.8 uW.

With the longest bench first, we expect CI to take about 20 to 25 minutes on
8 cores. This is an estimate from the table, not a measured CI run. tr_sweep
starts first and needs 860 s of CPU at tt (1,047 periods at up to 1.6 s
with every core busy is 28 minutes at worst). The other benches of the table
come to about 50 minutes of CPU at three corners. The other seven cores finish them in about ten minutes,
after which tr_sweep runs at the idle rate. The model bench, thirty runs
when it is built, will add to this.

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

Benches
-------

Every whole-circuit bench starts in p2 with .ic on every floating node (S1,
S2, x and each switched plate), with v1 and vout at their rest values, feeds
vin and clk through 1 kOhm with 1 ns edges, and loads vout with 2 pF. The
rest state comes from shooting over 30 periods: from v1 and vout at periods
10 and 40 of a short run, the ideal difference equation's 30-period matrix
gives the fixed point. The step bench takes two such steps and moves its
start by each correction, and the trim bench takes one for each code.

- tr_sweep: two sines of 0.2 V, 1053 and 952 periods long, each started at
  the steady state of the difference equation and fitted over one whole
  period after 200 periods. f3db is interpolated on log(|H|^-2 - 1) against
  log f, which is a straight line for a Butterworth response, referred to the
  nominal K = 1.
- tr_dc: two levels at vcm +- 0.2 V, averaged over 100 periods after 200.
  The offset and its transient are common to both and cancel.
- integ2_coeff: four 40-period ramps with v1 at +-0.1 V and vout starting on
  either side of vcm, fitted as dvout = k2 (v1 - vcm) - leak (vout - vcm) +
  offset.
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
the design failures). The longest CI bench is tr_sweep at tt (2 x about 1,200
periods). The other whole-circuit benches run at all three corners side by
side: tr_dc (2 x 300 periods), step_match (2 x 41 + 455 periods) and trim_step
(3 x 41 periods). integ2_coeff runs the second integrator alone at reltol
1e-4.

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

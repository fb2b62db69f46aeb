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
     - 27 sky130_fd_sc_hd cells, from rtl/nonoverlap.sv

The eight phases are p1 p1b p1e p1eb p2 p2b p2e p2eb, in that order. The
estimated wire loads of the schematics are placed in the level above each
block (S1 20 fF, each switched plate 3 to 5 fF, each phase line 30 fF).
integ2 is drawn, and its extracted netlist carries its own wiring in place
of the estimates it had (S2 20 fF, x 5 fF, ab 5 fF, bt and bb 3 fF).

Trim
----

Each DAC bit steers its current to trima or trimb, so the total is constant
and the code is monotonic. Code 32 is the untrimmed code and leaves outa one
LSB above outb. A higher code moves vout down.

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

Layout of the second integrator
-------------------------------

integ2 is drawn by layout/integ2.tcl, which `make layout` runs in Magic. It
places the kit's device generators (magic::gencell with the sky130
generators) for every capacitor unit, switch and OTA2 device, wires them,
labels every port on metal2 in the top cell, and writes
build/layout/integ2.gds. Nothing it writes is committed.

The unit counts are variables at the top of the script (C1a 2, C1b 1, C1c
13, B 20). The capacitor array is an 8 x 8 grid of 6.92 um cap_mim_m3_1
units on an 11.78 x 10.32 um site, with rows counted from the bottom:

::

    row 7   D  D  D  D  D  D  D  D
    row 6   D  B  B  B  B  B  B  D
    row 5   D  B  c  c  a  c  B  D
    row 4   D  B  c  b  c  c  B  D
    row 3   D  B  c  c  a  c  B  D
    row 2   D  B  c  c  c  c  B  D
    row 1   D  B  B  B  B  B  B  D
    row 0   D  D  D  D  D  D  D  D

    a C1a, b C1b, c C1c, B B, D dummy with both plates on vss

- C1b's four neighbours are C1c units, whose bottom plates sit on vcm. The
  two C1a units sit on C1b's right-hand diagonals and share one ab wire down
  column 4.
- Top plates are joined on metal4 by tabs into the channels and bars along
  them, bottom plates by metal3 links between neighbours. x has bars only in
  the two inner channels, and none runs in the channel under C1b.
- Every net leaves the array downwards on metal2 under the bottom plates,
  which shield it from the top plates above. bt and bb leave from the channel
  under C1b 6 um apart, and ab, x and vcm from columns 4 and 5.
- A metal4 frame on vcm runs in the channels between the inner block and the
  B ring, and catches the fringe field between the C1c and B top plates.
- The s2 bar under the B ring is cut where the ab wire passes under it. Each
  half still reaches a side of the ring.
- Metal2 tracks, one a net, run in two bands under the array. The upper band
  holds bb, bt, x and ab with vcm and vss guards between them, the switches
  stand under it, and the lower band feeds the switches and OTA2. Terminals
  reach their tracks on metal3 risers.
- OTA2 stands left of the array, next to the s2 exit. Its input pair is one
  four-finger device in ABBA order and its mirror likewise, each with a
  dummy device on either side whose terminals all sit on its bulk. The
  compensation capacitor is one 40 x 40 um cap_mim_m3_1, for which the
  script lifts the generator's 30 um limit.

signoff/integ2.toml (kind analog) holds the layout with its own copy of the
three corners and one row, coefficient_extracted, which runs integ2_coeff on
the extracted netlist. `signoff run signoff/integ2.toml --only
lock,drc,lvs,pex,faults` passed on the final layout: zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match in netgen, and
1079 fF of extracted wiring (integ2.wiring_fF). signoff/mulberry.toml lists
integ2 with the same layout key, so every bench that includes integ2
simulates the extracted netlist, and the schematic no longer carries the
estimated wire loads.

The planted layout fault (tests/faults/dummy_top_floating.patch) leaves out
the via that ties the dummy ring's top plates to its bottom plates. The
faults check of that run reported it caught by LVS (one unmatched net of
dummy top plates).

Coupling into C1b before drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before drawing, 0.2 fF from ab to bb was added to a scratch copy of the
schematic and integ2_coeff was run once at tt (run build/signoff/coupling,
from the schematic). k2 moved from 0.0062349 (run
build/signoff/coeff_schematic, same bench and corner) to 0.0063393, which is
1.67% for 0.2 fF, or 8.4% of k2 per fF, close to the 8% per fF of the plan.
The layout therefore keeps ab away from bb and S2 above all.

The final extraction (build/extracted/integ2.spice) holds these couplings
between the sensitive nets. Every MIM unit also carries about 5.3 fF from its
top to its bottom plate in Magic's extraction, which is the same for every
unit and leaves the ratios alone, so it is listed apart.

.. list-table:: Couplings in the extracted netlist
   :header-rows: 1

   * - Nets
     - Extracted
     - Weight on k2
   * - ab to bb
     - 0.017 fF
     - 8% per fF
   * - ab to s2
     - 0.057 fF
     - 8% per fF
   * - x to s2
     - 0.064 fF
     - 1% per fF
   * - x to bb
     - 0.40 fF
     - 1% per fF
   * - bt to bb
     - 5.52 fF, of which about 5.3 fF is C1b's own unit term
     - 1% per fF
   * - ab to x
     - 11.65 fF, of which about 10.6 fF is the two C1a units' own term
     - 0.5% per fF

Extracted figures
~~~~~~~~~~~~~~~~~

.. list-table:: Second integrator, schematic against extracted layout
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted layout
     - Limit
   * - k2 error against 1/160 (integ2_coeff)
     - tt
     - 0.24% low (k2 = 0.0062349, build/signoff/coeff_schematic)
     - 0.27% low (k2 = 0.0062331, build/signoff/integ2_ext_tt3)
     - 1.0%
   * - k2 error against 1/160 (integ2_coeff)
     - ss_cold
     - 0.24% (README table, first whole run)
     - 0.52% low (k2 = 0.0062176, build/signoff/integ2_ext_ss_cold)
     - 1.0%
   * - k2 error against 1/160 (integ2_coeff)
     - ff_hot
     - within 0.24% (README table, first whole run)
     - 0.43% low (k2 = 0.0062234, build/signoff/integ2_ext_ff_hot)
     - 1.0%

   * - vout drift before the step (step_match, drift_pct)
     - tt
     - 0.0039% (README table)
     - 0.0048% (build/signoff/step_match_ext)
     - 0.1%

The biquad's configuration gives the same k2 at tt on the extracted netlist
(`signoff sim signoff/mulberry.toml integ2_coeff --corner tt`, run
build/signoff/integ2_coeff_ext), and its step_match run at tt
(build/signoff/step_match_ext) simulated the extracted integ2 and read a
400-period rise of 86.913% of the step. Its comparison with the model is not
printed until the model exists.

The extracted runs are `signoff sim signoff/integ2.toml integ2_coeff
--corner CORNER` on the final layout, one corner at a time. The whole
`signoff run signoff/integ2.toml` was not run as one, because it starts the
three corners side by side. The ramp fit's residual fell from 3.5 uV on the
schematic to 0.25 to 0.8 uV on the extracted netlist.

Area
~~~~

The script prints the areas of what it draws. With the plain variant
(`make layout-plain`) the same script places a plain integrator of the same
coefficient, one input unit into a B of 160, on the same site pitch with the
same switches and OTA2. It is placed only, for its area, and is neither
wired nor checked.

.. list-table:: Areas printed by the layout script (make layout, make layout-plain)
   :header-rows: 1

   * - Drawing
     - Capacitor array
     - Whole cell
   * - PCT second integrator (2 + 1 + 13 + 20 units, 28 dummies)
     - 64 sites, 7,780 um2
     - 342.1 x 187.3 um, 64,086 um2
   * - Plain second integrator (1 + 160 units, 64 dummies), placed only
     - 225 sites, 27,353 um2
     - 407.7 x 257.6 um, 105,007 um2

The PCT array takes 28% of the plain one's area, and the whole cell 61%.
The switch set and OTA2 are the same in both, so the cell figures favour the
plain design slightly, because a plain integrator needs only four switches.

The whole biquad's capacitors, counted in unit sites of 121.6 um2 with no
dummies, come to 51,302 um2 for this design (422 units), against 66,499 um2
for a plain E-type Fleischer-Laker design (547 units) and 39,145 to 41,455
um2 for a plain F-type one (322 to 341 units, the range of the design
review, case 9). The PCT design saves 23% of capacitor area against the
plain E-type design and needs 24 to 31% more than the plain F-type one.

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
1e-4. On the extracted netlist it took 6.7 to 7.3 minutes of CPU a corner,
against 6.8 minutes on the schematic at tt, and step_match at tt took 7.3
minutes with the extracted second integrator.

The first whole CI run on a clean clone (.ci/run, 2026-12-24, 8 cores) took
55 minutes of wall time, 3,314 s of it in signoff's spec check. signoff
starts the benches eight at a time in the order of the rows, so tr_sweep,
whose row comes eighth, started after 9 minutes and then ran alone for most
of its 46 minutes. Its two sines of about 1,200 periods at 1.2 s each set the
CI time, which is above the specification's aim of 30 minutes. The clock
generator, nine tenths of each period's cost, is where it would shrink most.

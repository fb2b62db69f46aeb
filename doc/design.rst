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

    k2 = C1a C1b / ((C1a + C1b + C1c) B) = 3 x 3 / (24 x 60) = 1/160

The largest ratio in the second integrator is B to C1b, exactly 20:1. The
split keeps C1a >= C1b, C1a + C1b + C1c = 8 C1a and B = 20 C1b, and C1b of 3
units is the smallest that meets the noise stretch (see Noise).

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
     - 3
     - PCT sampling capacitor, sees v1 in p1
   * - C1b
     - 3
     - split part transferred to S2 in p2
   * - C1c
     - 18
     - split part reset in p2
   * - B
     - 60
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
   * - ota1
     - inp inn out ib trima trimb vdd vss
     - two-stage Miller, NMOS input pair, LVT PMOS load, cap_mim_m3_1 Cc with
       a res_high_po nulling resistor
   * - ota2
     - inp inn out ib vdd vss
     - two-stage Miller, cascoded LVT PMOS input pair, NMOS mirror, NMOS
       second stage with an LVT PMOS load, cap_mim_m3_1 Cc with a res_high_po
       nulling resistor (see OTA2)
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
     - 44 sky130_fd_sc_hd cells, from rtl/nonoverlap.sv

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

Clock generator
---------------

The generator is a loop-free line of 33 clkdlybuf4s50_1 cells that carries clk
itself. Four taps set the timing: line01, line13 (the early tap), line31 (the
late tap of the p1 family) and line33 (the late tap of the p2 family). Every
phase is an and2_4 of two nets and its complement a nand2_2 of the same two
nets, so the pair switches on the same input edge.

.. list-table:: Phase drivers
   :header-rows: 1

   * - Phase
     - Inputs
     - Rises at
     - Falls at
   * - p1, p1b
     - line13, line31
     - line31 rising
     - line13 falling
   * - p1e, p1eb
     - line01, line31
     - line31 rising
     - line01 falling
   * - p2, p2b
     - not line13, not line33
     - line33 falling
     - line13 rising
   * - p2e, p2eb
     - not line01, not line33
     - line33 falling
     - line01 rising

The early copies close 12 cells (line02 to line13) before the main phases.
The gap is the delay of cells 14 to 31 on a rising clk edge and of cells 14
to 33, plus one inverter, on a falling one. The line rises about 15% slower
than it falls, so the p1 family takes the earlier late tap, which gives back
about 1.7 ns of p1's width at the slow corner, where the width is tightest.
The early copies take line01 rather than clk, so every driver input comes
from a line cell or an inverter on one, and a phase and its early copy see
the same edge rate. The generator holds 350 transistors (264 in the line).

Cells and netlist
~~~~~~~~~~~~~~~~~

The schematic of the generator is typed out from rtl/nonoverlap.sv by
scripts/sv2spice.tcl. Its cells are not the kit's SPICE netlists, which carry
no junction areas, but the used cells extracted from the kit's layout in Magic
by `make netlists` (build/cells/sky130_fd_sc_hd.spice, with junction areas and
every coupling capacitance). Every inner net carries an estimated wire load of
1 fF, plus 2 fF for each pin beyond the second, so the tap nets carry 3 to
9 fF.

Note that signoff also writes the kit's own netlists of these cells into each
run's cells file, after the configuration's include. ngspice keeps the first
definition of a subcircuit and warns about the second, so the extracted cells
are the ones simulated. The bench figures show it: the ff_cold lead of
3.769 ns is 12 extracted cells (0.307 ns each), where the kit's bare netlist
gives 0.225 ns a cell.

We compared single-input delay cells in a chain of 12, each extracted as
above with 1 fF a net, in plain ngspice with its model check on. These runs
were made once while designing and are not a committed bench.

.. list-table:: Delay a cell in ns, rising and falling, extracted cells
   :header-rows: 1

   * - Cell
     - Transistors
     - ff, -40 C, 1.98 V
     - ss, -40 C, 1.62 V
   * - dlygate4sd1_1
     - 8
     - 0.142 and 0.163
     - 0.362 and 0.435
   * - dlygate4sd2_1
     - 8
     - 0.156 and 0.178
     - 0.373 and 0.447
   * - clkdlybuf4s25_1
     - 8
     - 0.183 and 0.177
     - 0.462 and 0.445
   * - dlymetal6s6s_1
     - 12
     - 0.189 and 0.262
     - 0.438 and 0.690
   * - clkdlybuf4s50_1
     - 8
     - 0.352 and 0.307
     - 0.901 and 0.768
   * - dlygate4sd3_1
     - 8
     - 0.384 and 0.385
     - stops on a model error

dlygate4sd3_1 gives the most delay per transistor, but its pfet of W 0.42
and L 0.5 um has no valid model at ss (see the design failures), so the line
uses clkdlybuf4s50_1. At ss, -40 C and 1.62 V with the model check on, the
whole generator simulates with warnings only (a negative Eta0 in one nfet
bin).

Tap arithmetic
~~~~~~~~~~~~~~

The limits are a gap of 5 ns, an early lead of 3 ns, a width of 480 ns and a
skew of 0.3 ns at every corner. The fastest case is ff at -40 C and 1.98 V
in ngspice, and ff_n40C_1v95 in the kit's Liberty, which puts the line cell
at 0.283 ns falling against 0.307 ns for the extracted cell in ngspice. The
Liberty therefore sets the cell count, through the logic bench's fast corner.
There, 12 cells give a lead of 3.43 ns and the late taps a gap of 5.71 ns,
both 14% above the limits, which is left for routing. The width is
tightest at the slow end. It is 481.4 ns in ss_cold in ngspice and 481.9 ns
with the ss_n40C_1v60 Liberty, and every cell added to the gap would cost
about 0.9 ns of it.

The and2 has a second stage and lags the nand2 on its rising output. With
and2_1 the skew at the slow Liberty corner was 0.34 ns, so the phases took
and2_2, with nand2_1 complements. Under the macro's own load that pair missed
the other way. A complement rises through one PMOS of its NAND, because the
other input is still high, and a nand2_1 has a single 1 um PMOS there. At
ss_cold p2b rose 0.340 ns after p2 fell. With nand2_2 complements and the
and2_2 kept, the rising edges met but each complement fell up to 0.314 ns
before its phase rose (ss_cold, a scratch copy of the project on
2026-12-25). Doubling the AND as well, to and2_4, keeps both edges of every
pair within 0.15 ns at every corner. All four cells are built from the same
1 um hvt PMOS and 0.65 um NMOS as nand2_1, which have valid models at ss.

The nonoverlap bench runs the generator inside the whole macro at rest, with
vin and vcm at 0.9 V and every floating node started at vcm. Each phase then
carries exactly what it drives in the macro: the switch gates of both
integrators, the top level's 30 fF wire estimates and, because integ2 is drawn,
its extracted phase tracks with their coupling. The heaviest line is p2b, with
8.42 um of PMOS gate (p1b carries 6.42 um and p2 4.42 um of NMOS). The bench
reads the edge time (10 to 90%) on p2b.

Every figure below is from one run on 2026-12-25 (``signoff sim CONFIG
nonoverlap --corner CORNER``), with the generator's schematic on extracted
kit cells, integ2's extracted layout and integ1's schematic. CONFIG is
signoff/mulberry.toml, and benches/crossings/corners.toml for the crossings.

.. list-table:: nonoverlap bench in the macro, and2_4 and nand2_2 drivers
   :header-rows: 1

   * - Corner
     - Gap (ns)
     - Early lead (ns)
     - Width (ns)
     - Skew (ns)
     - p2b edge (ns)
   * - tt
     - 9.453
     - 5.559
     - 489.59
     - 0.070
     - 0.42
   * - ss_cold
     - 16.270
     - 9.552
     - 481.38
     - 0.144
     - 0.71
   * - ff_hot
     - 6.897
     - 4.181
     - 492.56
     - 0.055
     - 0.36

At the seven crossings the skew is 0.145 ns at worst, at ss_cold_lowrc, and
every other row holds (`make crossings`, an earlier run that day with integ2
drawn before its shielding).

The drivers were changed because of the macro's load. The figures with the
earlier and2_2 and nand2_1 drivers follow, and below them those of an
earlier bench, which loaded each phase with four 1/1 um transmission gates
and 20 fF, about half of p2b's load in the macro (from its last committed
deck).

.. list-table:: nonoverlap bench in the macro, and2_2 and nand2_1 drivers
   :header-rows: 1

   * - Corner
     - Gap (ns)
     - Early lead (ns)
     - Width (ns)
     - Skew (ns)
     - p2b edge (ns)
   * - tt
     - 9.315
     - 5.546
     - 489.68
     - 0.172
     - 0.81
   * - ss_cold
     - 16.100
     - 9.537
     - 481.51
     - 0.340 (missed)
     - 1.35
   * - ff_hot
     - 6.852
     - 4.170
     - 492.61
     - 0.196
     - 0.69
   * - ff_cold (crossing)
     - 6.400
     - 3.784
     - 493.00
     - 0.193
     - 0.70

At the seven crossings the skew was 0.342 ns at worst, at ss_cold_lowrc.

.. list-table:: Earlier nonoverlap bench, four gates and 20 fF a phase (schematic load)
   :header-rows: 1

   * - Corner
     - Gap (ns)
     - Early lead (ns)
     - Width (ns)
     - Skew (ns)
     - p1b edge (ns)
   * - tt
     - 9.311
     - 5.521
     - 489.72
     - 0.050
     - 0.40
   * - ss_cold
     - 16.077
     - 9.491
     - 481.59
     - 0.151
     - 0.66
   * - ff_hot
     - 6.857
     - 4.150
     - 492.65
     - 0.032
     - 0.34

The macro's load moved the gap, the lead and the width by less than 0.05 ns,
but the edge of the heaviest complement was about twice the earlier bench's,
and the skew grew by 0.12 to 0.19 ns. At ss_cold p2b rose 0.340 ns after p2
fell, and p1b 0.334 ns after p1. The stronger drivers halve the p2b edge and
bring the skew at ss_cold to 0.144 ns. They load the taps a little more, so
the ss_cold width moves from 481.51 to 481.38 ns.

The logic bench and the flow load each phase with the macro's own load, set
in flow/constraint.sdc: the gate charge of its switches in both integrators
(from a scratch ngspice run of one nfet_01v8_lvt and one pfet_01v8_lvt of
W/L 1/0.35 at tt, switched across vcm), the top level's 30 fF and the sum of
integ2's extracted capacitances on the phase. The early pairs come to 35 or
36 fF and keep the earlier 36 fF.

With the stronger drivers and the shielded integ2 the bench took 162 s of
user CPU at tt, 177 s at ss_cold and 189 s at ff_hot, with three runs side
by side (the same runs as the table above). The power bench reads 242.40 uW at tt with the
stronger drivers, against 241.97 uW before them (power, 2026-12-25, with
the OTA2 before revision B and integ2's extracted layout).

Logic bench
~~~~~~~~~~~

The logic bench (scripts/logic_bench.tcl) simulates rtl/nonoverlap.sv, which
is already gate level, with the kit's Verilog models in Icarus. The delays
come from SDF files that OpenSTA writes from a Yosys netlist of the same RTL
with the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty, with the output loads
that it reads from flow/constraint.sdc and the schematic's estimated wire
loads. The script fixes the SDF header for Icarus, and fails on a missing
tool, a failed run, an unexpected line of simulator output (an SDF warning
among them) or a missing result.

The self-checking testbench (benches/logic/nonoverlap_check.sv) runs 12
checked periods after two for settling, at each SDF corner, and counts a
failure for:

- an unknown output;
- any overlap of the p1 family (p1 or p1e high, p1b or p1eb low) with the p2
  family, and a gap under 5 ns between them;
- a main phase that falls less than 3 ns after its early copy, or a phase
  narrower than 480 ns;
- a complement that agrees with its phase for more than 0.3 ns;
- an output edge that comes before its own source (clk delayed to line01,
  line13, line31, or the inverted taps), or a phase and its early copy whose
  delays from their own sources differ by more than half a line cell, which
  the testbench measures in the same run;
- a line cell delay under 0.05 ns, which would mean that no SDF was applied.

The source check catches a driver on a neighbouring tap where the 3 ns and
5 ns limits still hold. The reset testbench (benches/logic/nonoverlap_reset.sv)
starts with every net unknown and clk unknown for 300 ns, then toggles clk at
1 MHz, and counts the outputs that are unknown at any time after two periods.
It runs at zero delay and at both SDF corners, and the script fails if any
net was known before clk was.

.. list-table:: logic bench (``signoff sim signoff/mulberry.toml logic --corner tt``), RTL with SDF delays
   :header-rows: 1

   * - Figure
     - Slow (ss_n40C_1v60)
     - Fast (ff_n40C_1v95)
   * - failures
     - 0
     - 0
   * - smallest gap (ns)
     - 15.530
     - 5.712
   * - smallest early lead (ns)
     - 9.263
     - 3.427
   * - smallest width (ns)
     - 481.88
     - 493.76
   * - largest complement skew (ns)
     - 0.173
     - 0.041
   * - line cell, rising and falling (ns)
     - 0.908 and 0.771
     - 0.324 and 0.285
   * - unknown outputs after two periods
     - 0
     - 0

The figures are from one run on 2026-12-25, with the and2_4 and nand2_2
drivers and the macro's loads. The reset test at zero delay also gives 0
unknown outputs. With the earlier and2_2 and nand2_1 drivers the slow skew
was 0.141 ns under 36 fF on every output, and 0.229 ns under the macro's
loads (a scratch copy of the project, same day). The Liberty's skew stays
below the 0.340 ns that ngspice gave those drivers at ss_cold, so this bench
alone would not have caught the miss. One run with the ss_100C_1v60 and
ff_100C_1v95 Liberty in their place (a scratch copy of the script, earlier
drivers and 36 fF) gave 0 failures, a width of 484.27 ns and a gap of
6.196 ns.

The planted logic fault (tests/faults/early_copy_next_tap.patch) takes p1e
and p1eb from line02. Applied to a scratch copy of the project and run with
the same command, it gave 24 failures at each SDF corner (48 in all), while
the fast corner's lead was still 3.151 ns, above its limit (2026-12-25, with
the and2_4 and nand2_2 drivers and the macro's loads).

Leaving X
~~~~~~~~~

There is no loop and no storage in the generator. Every net is clk delayed by
a fixed number of cells, so every output is known one line delay after clk
is, from any start and in a four-state simulator too, which the reset test
shows. The first cut's pulse loop (see the design failures) had no such path,
and the macro has no reset pin. Run once at zero delay on the pulse loop's
RTL, with a scratch copy of the reset testbench that watches the outputs
only, the test counted all 8 outputs unknown.

The design review (case 23) showed that a generator forced by clk can still
reuse its line within an edge, for example with a nor2 launch gate and an
o21a flag that clk clears while high, so that 17 cells carry two passes at the
other edge. Each edge then needs its own loop, so such a generator saves no
cells over the plain line.

OTA2
----

OTA2 is a two-stage Miller amplifier with a cascoded pfet_01v8_lvt input
pair, an NMOS mirror, an NMOS common-source second stage and an LVT PMOS
current-source load. This is revision B. It replaced the NMOS-pair design
for two reasons. The old output device ran out of drain voltage at
vout = 1.35 V with the supply at 1.62 V (see the design failures), and its
pair's flicker noise was the second largest term of the in-band noise.
pfet_01v8_lvt's flicker coefficient is about eight times lower than
nfet_01v8's.

.. list-table:: OTA2 devices (cells/ota2.spice)
   :header-rows: 1

   * - Device
     - Type
     - W/L (um), fingers
     - Drain, gate, source, bulk
     - Current at tt
   * - xmref
     - nfet_01v8
     - 4/1, 1
     - ib ib vss vss
     - ib (about 5 uA)
   * - xmbn
     - nfet_01v8
     - 4/1, 1
     - pb ib vss vss
     - ib
   * - xmbp
     - pfet_01v8_lvt
     - 80/2, 8
     - pb pb vdd vdd
     - ib
   * - xmtail
     - pfet_01v8_lvt
     - 160/2, 16
     - tail pb vdd vdd
     - 2 ib
   * - xmload
     - pfet_01v8_lvt
     - 880/2, 44
     - out pb vdd vdd
     - 11 ib
   * - xmcp
     - pfet_01v8_lvt
     - 40/2, 4
     - vcp pb vdd vdd
     - ib/2
   * - xmcn
     - nfet_01v8
     - 20/8, 2
     - vcp vcp vss vss
     - ib/2
   * - xm1, xm2
     - pfet_01v8_lvt
     - 600/1, 24
     - c1 inn tail tail, c2 inp tail tail
     - ib each
   * - xmc1, xmc2
     - pfet_01v8_lvt
     - 100/1, 4
     - d1 vcp c1 tail, d2 vcp c2 tail
     - ib each
   * - xm3, xm4
     - nfet_01v8
     - 40/8, 4
     - d1 d1 vss vss, d2 d1 vss vss
     - ib each
   * - xm5
     - nfet_01v8
     - 56/2, 4
     - out d2 vss vss
     - 11 ib
   * - xrz
     - res_high_po
     - 0.69/30
     - d2 rc (body vss)
     -
   * - xcc
     - cap_mim_m3_1
     - 46 x 46 (4.2 pF)
     - rc out
     -

The bias current ib enters a diode of the old size, and xmbn copies it into
the PMOS diode xmbp, whose gate pb sets the tail, the load and the cascode
bias. Every device on pb has l = 2 um, so the ratios hold. The cascodes
share the pair's well, which sits on the tail so that the pair has no body
effect. The PMOS diode branch and the cascode bias are new current paths,
and the loop bench's supply current (OTA2 and the bias block) reads 96.0 uA
at tt against 81.0 uA for the old design.

Input-stage headroom
~~~~~~~~~~~~~~~~~~~~

With the inputs at vcm (0.9 V), vcm + Vsg(pair) + Vdsat(tail) must fit
within 1.57 V at ss, -40 C and 1.62 V, with high and with low resistance
(design review, case 30). The ota2_gain bench prints the pair's and the
tail's operating point at vout = 0.9 V at every corner it runs, with
stack_v = vcm + Vsg + Vdsat(tail) and the tail's margin Vsd - Vdsat. From
`signoff sim` of ota2_gain on the schematic (2026-12-25), in volts:

.. list-table:: Pair and tail at vout = 0.9 V (ota2_gain, schematic, 2026-12-25)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_lowrc
     - ff_hot
     - ff_hot at 1.62 V
   * - Tail current, uA
     - 10.7
     - 6.07
     - 9.54
     - 17.2
     - 16.0
   * - Pair Vsg
     - 0.341
     - 0.546
     - 0.568
     - 0.166
     - 0.161
   * - Pair Vsd (Vdsat)
     - 0.156 (0.046)
     - 0.145 (0.034)
     - 0.128 (0.036)
     - 0.154 (0.059)
     - 0.158 (0.058)
   * - Tail Vsd (Vdsat)
     - 0.559 (0.088)
     - 0.174 (0.059)
     - 0.152 (0.069)
     - 0.914 (0.123)
     - 0.559 (0.121)
   * - stack_v
     - 1.329
     - 1.504
     - 1.537
     - 1.189
     - 1.182
   * - Tail current at vcm 0.70, 0.85 and 0.90 V, uA
     - 10.87, 10.73, 10.67
     - 6.36, 6.18, 6.07
     - 10.04, 9.77, 9.54
     - 17.43, 17.28, 17.21
     - 16.25, 16.08, 16.01
   * - Tail current lost from vcm 0.85 to 0.90 V, %
     - 0.58
     - 1.82
     - 2.38
     - 0.39
     - 0.45

The worst case is ss_cold_lowrc, where the bias current is highest among the
cold, slow cases. There the stack comes to 1.537 V by BSIM's vdsat, 33 mV
under the 1.57 V bound. ss_cold_lowrc is run from
benches/crossings/corners.toml.

BSIM's vdsat lies under the knee in moderate inversion, so the bench also
reads the tail's current with vcm moved down (the last two rows, from a
later run of the same bench on the same day). At tt the tail loses 0.58% over
the last 50 mV, which is its channel-length modulation. At ss_cold it loses
1.8% and at ss_cold_lowrc 2.4%, three to four times that, so the tail sits
just under its saturation knee there. Read from the current, the tail needs
0.17 to 0.20 V at ss_cold_lowrc, and the stack comes to about 1.64 to
1.67 V, above 1.57 V (design review, case 35). The rule is therefore unmet
at ss_cold and ss_cold_lowrc, and it stands in the pending list as
ota2-input-headroom. No row of the specification fails on it, because the
loss is gradual: the gain there is 82.1 dB and the phase margin 74.1
degrees. A wider tail does not clear it (a 640/2 tail on its own diode, a
scratch run of the review), and about 70 mV less Vsg would need some
sixteen times the pair's width. Meeting the rule needs a lower input common
mode for OTA2 or the NMOS pair, each a change of architecture with its own
review.

Figures
~~~~~~~

From `signoff sim` on the schematic (2026-12-25), with the split of the Noise
section (B of 60 units) in the loop and gain benches:

.. list-table:: OTA2 revision B (schematic, 2026-12-25)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - DC gain, worst of vout 0.5 to 1.35 V, dB (ota2_gain)
     - 85.9
     - 82.1
     - 84.1
     - 70 at least
   * - DC gain at vdd = 1.62 V, dB (ota2_gain --at vdd=1.62)
     - 82.9
     - 82.1
     - 80.0
     - 70 at least (ff_hot)
   * - Phase margin, worse phase, deg (ota2_loop)
     - 72.5
     - 79.4
     - 63.0
     - 55 at least
   * - Loop unity-gain frequency, MHz (ota2_loop)
     - 3.91
     - 2.07
     - 6.33
     -
   * - Offset, mean and 3 sigma of 10 samples, mV (ota_offset)
     - -1.44 to 1.96
     - -1.42 to 2.02
     - -1.38 to 1.96
     - 6.25 at most
   * - Supply current of bench, uA (ota2_loop, OTA2 and bias)
     - 96.0
     - 59.5
     - 149.9
     -

The old design read a loop unity-gain frequency of 2.50, 2.09 and 3.04 MHz
and a phase margin of 66.8, 73.8 and 61.5 degrees on the same bench
(2026-12-25, at HEAD before this change, with its own split). The new one is
faster at tt and ff_hot and 1% slower at ss_cold (2.07 against 2.09 MHz),
and integ2_coeff at ss_cold shows that the integrator still settles.

At the crossings (benches/crossings/corners.toml, schematic, 2026-12-25,
one run each, offsets with 10 samples):

.. list-table:: OTA2 revision B at the crossings (schematic, 2026-12-25)
   :header-rows: 1

   * - Figure
     - ss_hot_lowv
     - ff_hot_lowv
     - ff_cold
     - ss_cold_lowrc
     - ff_hot_highrc
     - tt_cold
     - tt_hot
   * - DC gain, worst level, dB
     - 82.9
     - 80.0
     - 85.3
     - 82.1
     - 85.2
     - 84.5
     - 85.8
   * - Phase margin, deg
     - 72.7
     - 64.7
     - 73.4
     - 74.1
     - 71.5
     - 77.3
     - 68.5
   * - Offset, 3 sigma bound, mV
     - 1.97
     - 1.96
     - 1.95
     - 1.98
     - 1.99
     - 1.98
     - 1.96
   * - stack_v, V
     - 1.302
     - 1.182
     - 1.378
     - 1.537
     - 1.139
     - 1.439
     - 1.241

The power bench at tt reads 268.85 uW against 241.97 uW for the old OTA2
and split (schematic of integ2 in both, `signoff sim ... power --corner tt
--schematic`, 2026-12-25), against the 360 uW limit.

Attempts
~~~~~~~~

Each attempt was run on the schematic on 2026-12-25 with the benches above.

- A first cut had a 300/1 pair, the tail at 4 ib (160/2 on a 40/2 diode), a
  440/2 load and Cc of 60 x 60 um. It gave 87.7, 83.9 and 85.5 dB, 78.6 dB at
  ff_hot with 1.62 V, a phase margin of 82.2, 89.2 and 75.1 degrees with the
  old split, an OTA2 noise term of 18.1, 16.9 and 19.8 uV, and 290.1 uW at
  tt. Its input stack was 1.584 V at ss_cold and 1.618 V at ss_cold_lowrc,
  where the tail kept 2 mV above its Vdsat (see the design failures).
- The tail at 2 ib (diode 80/2) and a 600/1 pair brought the stack to 1.504
  and 1.537 V. With Cc still at 60 x 60 um the loop's unity-gain frequency
  fell to 0.99 MHz at ss_cold, half the old design's.
- Cc of 42 to 50 um a side and Rz of 20 to 50 um were swept on the loop
  bench at ff_hot and ss_cold. Rz of 50 um put the zero too low and the
  margin fell to 44 to 48 degrees at ff_hot, Cc of 42 um left 57 degrees.
  Cc of 46 um with Rz of 30 um is the kept design.
- The bias devices at l = 1 (tail 80/1, load 440/1) would save most of the
  load's area. They gave 75.6 dB at ff_hot with 1.62 V and an OTA2 noise term
  of 28.2 uV at ff_hot, which left the stretch at 49.5 uV, so they were not
  kept.


Noise
-----

The noise bench gives an estimate, because .noise sees no sampled charge.
Its figures below are from `signoff sim` of the noise bench at each corner
on the schematic (2026-12-25), in uV in band. The first three columns are the
kept design (OTA2 revision B, C1a 3, C1b 3, C1c 18, B 60), and the last
three the old OTA2 with the old split (C1a 2, C1b 1, C1c 13, B 20), run on a
copy of the design before this change.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
     - tt, old
     - ss_cold, old
     - ff_hot, old
   * - OTA1
     - 14.5
     - 12.6
     - 16.9
     - 14.5
     - 12.6
     - 16.9
   * - OTA2
     - 21.8
     - 19.6
     - 24.6
     - 34.0
     - 28.7
     - 39.9
   * - kT/C of G and C
     - 17.0
     - 14.9
     - 18.5
     - 17.0
     - 14.9
     - 18.5
   * - C1b's sampled charge
     - 29.3
     - 25.9
     - 32.1
     - 50.8
     - 44.8
     - 55.5
   * - In band
     - 42.8
     - 37.9
     - 47.6
     - 65.1
     - 56.7
     - 72.8

The 50 uV stretch is met at every corner, with 2.4 uV to spare at ff_hot.
The two large terms both come through the charge sharing. k2 =
(C1a/Ctot)(C1b/B), and with C1b/B at the 1:20 limit, C1a/Ctot must be 1/8,
so OTA2's input noise reaches v1 with a gain of eight whatever the unit
counts. Only a quieter OTA2 lowers that term, and revision B's LVT PMOS pair
takes it from 34.0 to 21.8 uV at tt. The charge that C1b samples twice a
period goes into B, and with the whole split scaled its term falls as
1/sqrt(C1b).

The split is chosen by the rule of the Filter synthesis section. With the
new OTA2, C1b of 2 units (C1a 2, C1c 12, B 40) would leave C1b's term at
55.5/sqrt(2) = 39.3 uV at ff_hot and the total near 52.7 uV, so C1b of 3 is
the smallest split that meets the stretch. It holds the binding rows that
it touches (schematic, 2026-12-25):

- k2 0.031% above 1/160 at tt, 0.123% above at ss_cold and 0.284% below
  at ff_hot (integ2_coeff, schematic of integ2), against 0.24% low with the
  old split at tt;
- OTA1's phase margin 63.6, 67.6 and 59.6 degrees with C1a of 3 units on
  v1 and vout on a source (ota1_loop), against 63.8, 67.7 and 59.8 with the
  old split, and 68.6, 74.4 and 63.8 degrees with the loop closed through
  OTA2 revision B (see Loop benches);
- tr_dc gain at tt 0.0001 dB (tr_dc, schematic of integ2);
- step_match at tt 0.024% of the step from the model and a drift of
  0.0015% (schematic of integ2), with a 400-period rise of 86.745%;
- OTA2's phase margin 72.5, 79.4 and 63.0 degrees (ota2_loop, B of 60
  units), so B of 6 pF leaves 8 degrees above the limit at ff_hot;
- the x reset settles C1a + C1b + C1c (2.4 pF) in 28.0 ns at ss_cold and
  ss_cold_lowrc, against 30 ns (tgate bench, switch sizes unchanged), and in
  17.6 ns at ss_hot_lowv;
- power 268.85 uW at tt (power bench, schematic of integ2).

The split's area in unit sites of 121.6 um2 (11.78 x 10.32 um, the site
pitch of layout/integ2.tcl, no dummies):

.. list-table:: Capacitor area of the split
   :header-rows: 1

   * - Design
     - integ2 units
     - integ2 area, um2
     - Biquad units
     - Biquad area, um2
   * - Kept split, C1b 3
     - 84
     - 10,212
     - 470
     - 57,138
   * - Old split, C1b 1
     - 36
     - 4,377
     - 422
     - 51,302
   * - Plain second integrator
     - 161
     - 19,573
     - 547 (E-type)
     - 66,499
   * - Plain F-type design
     -
     -
     - 322 to 341
     - 39,145 to 41,455

The kept split adds 48 units to the old 422 (11%). It still saves 77 of the
161 units that a plain second integrator needs, and the biquad 14% against
the plain E-type design, and it needs 38 to 46% more than a plain F-type
one. Power does not depend on the split. With revision B the power bench at
tt reads 268.87 uW with the old split and 268.85 uW with the kept one
(schematic of integ2, 2026-12-25). The table counts capacitor units only.
OTA2 revision B's gate and Cc area is about 6,760 um2 against 2,440 um2 for
the old OTA2 (design review, case 36), some 35 unit sites. A plain second
integrator refers OTA2's noise to v1 with a gain of about 1 rather than 8,
so it would not need such a pair, and its OTA2 could be smaller and draw
less. integ2's whole drawn area is given in the layout section.

The drawn array puts about 58 fF of wiring on x and bt, 36 fF of it to the
substrate (extracted layout, see the design failures and the design review,
case 38 onwards). That capacitance shares v1's charge in p1 as C1c does and
counts as about 0.41 unit of C1c at tt, so the drawn k2 read 1.6 to 1.9% low
with B of 60 units. B is therefore drawn with 59 units, and the macro's k2 =
C1a C1b / ((C1a + C1b + C1c + 0.41) B) = 1/160.0 (lib/biquad.tcl, x_wiring).
This is the one place where the split leaves the rule B = 20 C1b. B/C1b is
19.67, inside 20:1, and one unit of B moves k2 by 1.69%.

The change serves the response only. The coefficient row holds the
extracted k2 within 1% of its capacitor-ratio value, 9 / (24 x 59) =
1/157.33, and that reading is unchanged at 1.6 to 1.9% low, so the row stays
pending until the wiring is cut. The schematic of integ2 alone carries none
of the wiring, so it reads k2 about 1.7% above 1/160 and within its own
ratio: a scratch run of integ2_coeff with --schematic in the biquad's
configuration (design review, case 39) read 1.60% above 1/160 at tt and
2.19% above at ff_hot with B of 59. The schematic k2 figures given above for
the split of 84 units (B of 60) do not name their configuration. The same
scratch runs in the biquad's configuration with --schematic and B of 60
read 0.092% low at tt and 0.483% high at ff_hot. The biquad holds 469 units. The figures above with B of 60
units were not run again, except those of the layout section and of the
whole CI run.

One earlier attempt at the stretch, with the old OTA2, had C1b and C1a of
4 units, C1c 24 and B 80, the C1a and x-reset gates at 2/4 um and C1b's four
gates at 1.68/1.68 um. On the schematic, before the OTA1 load change, it
gave:

- noise 48.1 uV at tt, 41.6 at ss_cold and 54.6 at ff_hot, so the stretch
  still missed at ff_hot;
- k2 0.38% low at tt (integ2_coeff), against 0.24% with the old split;
- OTA2's switched-load phase margin at ff_hot 55.8 degrees against 61.5,
  0.8 degrees above its limit, because B of 8 pF loads vout;
- integ2 at 112 units in place of 36, and the filter at 498 in place of 422
  (18% more capacitor area), with the same power.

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

Crossings
---------

The three sign-off corners leave out some crossings of the specification's
ranges, so `make crossings` runs each block's shortest bench once at each of
them (benches/crossings/corners.toml, outside CI). The crossings are:

- ss_hot_lowv: ss, 1.62 V, 85 C, high resistance and capacitance;
- ff_hot_lowv: ff, 1.62 V, 85 C, low resistance and capacitance;
- ff_cold: ff, 1.98 V, -40 C, low resistance and capacitance;
- ss_cold_lowrc: ss, 1.62 V, -40 C, low resistance and capacitance;
- ff_hot_highrc: ff, 1.98 V, 85 C, high resistance and capacitance;
- tt_cold and tt_hot: tt, 1.8 V, -40 C and 85 C.

The figures below are from one run each on 2026-12-24, on the schematic
except for integ2, which is the extracted layout, and with the loop-free
clock generator on extracted kit cells. The offset rows ran their 10
mismatch samples. The OTA1 phase margin and the clock generator rows were run
again on 2026-12-25 with the loaded benches (see Loop benches and Clock
generator), which put integ2's extracted layout in the generator's load, and
the clock generator rows once more on the same day with the and2_4 and
nand2_2 drivers. The power row is from the earlier and2_2 and nand2_1
drivers. Every row held except OTA2's DC gain at ff_hot_lowv, where the old
output device ran out of drain voltage at vout = 1.35 V (see the design
failures).

The table predates OTA2 revision B and the split of 84 units. The OTA2 rows
of revision B at every crossing are in the OTA2 section, and the switch
bench with the new split reads 28.0 ns at ss_cold_lowrc. The power, switch
and coefficient rows at the other crossings were not run again.

.. list-table:: Crossings, schematic (`make crossings`, 2026-12-24)
   :header-rows: 1

   * - Figure
     - ss_hot_lowv
     - ff_hot_lowv
     - ff_cold
     - ss_cold_lowrc
     - ff_hot_highrc
     - tt_cold
     - tt_hot
   * - Worst switch Ron C, ns
     - 11.7
     - 7.1
     - 2.9
     - 18.7
     - 3.8
     - 5.6
     - 5.9
   * - OTA1 phase margin, deg
     - 77.1
     - 72.8
     - 72.2
     - 73.0
     - 75.6
     - 75.1
     - 75.6
   * - OTA1 DC gain, dB
     - 81.9
     - 80.4
     - 82.5
     - 82.2
     - 81.0
     - 82.3
     - 82.1
   * - OTA2 phase margin, deg
     - 70.2
     - 61.5
     - 63.3
     - 68.0
     - 67.3
     - 69.2
     - 66.1
   * - OTA2 DC gain, worst level, dB
     - 72.6
     - 62.9 (missed)
     - 81.0
     - 77.0
     - 75.3
     - 81.3
     - 78.2
   * - OTA1 offset sigma, mV
     - 0.491
     - 0.429
     - 0.451
     - 0.485
     - 0.466
     - 0.487
     - 0.460
   * - OTA2 offset, mean and 3 sigma, mV
     - 1.89
     - 1.97
     - 1.57
     - 1.78
     - 1.91
     - 1.67
     - 1.87
   * - Bias from zero current, against forced
     - 0.99999
     - 1.00000
     - 0.99999
     - 0.99999
     - 0.99999
     - 0.99998
     - 1.00000
   * - Bias core supply, uA
     - 6.74
     - 10.57
     - 7.14
     - 7.44
     - 6.60
     - 5.60
     - 8.27
   * - Trim DAC worst DNL, LSB
     - 0.087
     - 0.060
     - 0.090
     - 0.130
     - 0.122
     - 0.076
     - 0.047
   * - Trim DAC smallest step, LSB
     - 0.985
     - 0.940
     - 0.910
     - 0.980
     - 0.884
     - 0.959
     - 0.967
   * - Trim DAC at code 32, LSB
     - 1.039
     - 0.961
     - 0.938
     - 1.055
     - 1.012
     - 1.015
     - 0.991
   * - Non-overlap gap, ns
     - 14.73
     - 10.31
     - 6.45
     - 16.26
     - 6.90
     - 9.37
     - 9.51
   * - Early lead, ns
     - 8.71
     - 6.06
     - 3.79
     - 9.55
     - 4.18
     - 5.49
     - 5.68
   * - Phase width, ns
     - 483.9
     - 488.6
     - 493.0
     - 481.4
     - 492.6
     - 489.5
     - 489.7
   * - Complement skew, ns
     - 0.104
     - 0.075
     - 0.057
     - 0.145
     - 0.054
     - 0.080
     - 0.063
   * - Power, uW
     - 208.7
     - 320.9
     - 265.2
     - 228.6
     - 242.5
     - 192.0
     - 281.4
   * - g against G/D, %
     - -0.053
     - 0.003
     - 0.015
     - -0.038
     - -0.039
     - 0.021
     - 0.008
   * - c against C/D, %
     - -0.072
     - -0.021
     - 0.035
     - -0.059
     - -0.022
     - 0.046
     - 0.030
   * - e against E/D, %
     - -0.035
     - -0.020
     - -0.016
     - -0.017
     - -0.041
     - -0.028
     - -0.028
   * - k2 against 1/160, %
     - 0.271
     - 0.240
     - 0.599
     - 0.419
     - 0.308
     - 0.364
     - 0.401

The gap and the lead are smallest at ff_cold (6.45 and 3.79 ns), where the
line was tapped, and the phase width is smallest at ss_cold_lowrc (481.4 ns,
1.4 ns above its limit), because the same line is more than twice as slow
there.

Benches
-------

Every whole-circuit bench starts in p2 with .ic on every floating node (S1,
S2, x and each switched plate), feeds vin and clk through 1 kOhm with 1 ns
edges, and loads vout with 2 pF. Rest states come from shooting over 30
periods (benches/shooting.ngspice, which every such deck sources). From v1
and vout at periods 10 and 40 of a short run, the ideal difference
equation's 30-period matrix gives the fixed point, and the deck moves its
start by the correction. The step bench takes one such step (two before
2026-12-26), the DC bench one at each level and the trim bench one for each
code. The simulator rings
on vin by up to 0.4 mV from one time step to the next, so the input level is
averaged over the 30 periods.

- tr_sweep: tones of 0.2 V at 1 kHz and 0.1 V at 2 kHz, whose common period
  is 1,000 clock periods, in a command bench (benches/tr_sweep.tcl). One
  shooting step at vin = vcm finds the circuit's own rest state, which
  carries the offset. The common period then runs as four segments at once,
  each in its own ngspice and each over the first 125 periods of its quarter.
  Each starts at the rest state plus the ideal equation's steady state of
  both tones at its own start, with the tones' phases turned to that start,
  and after 5 periods records vout once a clock period. The four records are fitted together with their
  dc and both tones in absolute time, and with the ideal equation's decaying
  pole pair from each segment's own start, which takes up what is left of
  that start. The input tones are read at the source. f3db comes
  from the line through the two points on log(|H|^-2 - 1) against log f,
  which is straight for a Butterworth response, referred to the nominal
  K = 1. The corner follows the 1 kHz gain almost alone.
- tr_dc: the rest output at vcm +- 0.2 V, one shooting step each. The offset
  is common to both levels and cancels.
- integ2_coeff: four 20-period ramps with v1 at +-0.1 V and vout starting on
  either side of vcm, fitted as dvout = k2 (v1 - vcm) - leak (vout - vcm) +
  offset.
- integ1_coeff: the first integrator with OTA1, the trim DAC at code 32 and
  integ2 as its load, behind the pulsed line (below), over four 9-period runs of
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

Block benches on a pulsed line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The generator's 33-cell line holds about three quarters of the CPU time of
every simulated period, and the block benches need only the phases that its
drivers make. integ1_coeff, integ2_coeff, trim_step and the model's
integrators and offsets decks therefore place nonoverlap_taps, or for
trim_step mulberry_lowpass_taps, the macro's top level with that generator.
scripts/nonoverlap_taps.tcl types both out (benches/nonoverlap_taps.spice)
from the generator's netlist and the top level, with the control script
that times them (benches/taps.ngspice). The generator keeps its inverters
and phase drivers, the line's first four cells, and each tap's own cell and
the one after it, so every driver input is a kit cell's output that carries
its own load. Pulses through 1 kOhm stand in for the other 24 cells at
line12 and line30.

Before its own runs each deck times cell 3 (line02 to line03) in a run of
0.53 us at its own corner and temperature, places the line12 pulse 9 cells
after line03 with line03's edge rates, times line13 in a second short run,
and places the line30 pulse 17 cells after line13. The cells after a tap are
slowed by its load, so a pulse timed from line02 alone came 0.4 ns early at
line31. The script follows the line from clk, so a line of another length
moves the pulses with it. The whole-circuit benches (tr_sweep, tr_dc,
step_match's transistor step, excursion, power and nonoverlap) keep the
whole line.

The macro's top level places the generator last. ngspice draws the kit's
mismatch in device order, so a deck with the pulsed line draws the same
mismatch for every other device as the whole macro with the same seed. The
move and the shorter line change every mismatch sample of the block decks,
trim_step and the trim record against the runs before 2026-12-26, so a
sample's figure quoted elsewhere in this note belongs to the run that it
names.

At tt on the schematic with integ2 extracted (`signoff sim ... --corner tt
--samples 0`, 2026-12-26, six to ten runs sharing the eight cores), each
bench read as follows with the whole line and with the pulsed line.

.. list-table:: Block benches with the whole line and the pulsed line, tt
   :header-rows: 1

   * - Figure
     - Whole line
     - Pulsed line
   * - line13, line31 and line33 rise (ns after clk, second period)
     - 8.62, 18.15, 19.26
     - 8.60, 18.06, 19.16
   * - line13, line31 and line33 fall (ns after the falling clk)
     - 7.79, 16.07, 17.05
     - 7.79, 15.99, 16.96
   * - integ2_coeff error_pct (k2)
     - 1.6399 (0.0062517)
     - 1.6618 (0.0062503)
   * - integ1_coeff g, c and e error (%)
     - 0.0172, 0.0746, -0.0298
     - 0.0161, 0.0452, -0.0302
   * - trim_step offset at codes 0, 32 and 63 (mV)
     - 15.342, -1.176, -17.933
     - 15.428, -1.210, -17.931
   * - trim_step step (mV a code)
     - 0.5282
     - 0.5295
   * - model block benches g, c, e and k2
     - 0.006289775, 0.006289346, 1.414774, 0.006252537
     - 0.006289959, 0.006290256, 1.414788, 0.006251923
   * - model block benches b1 and b2 (uV a period)
     - -0.389, -4.143
     - -0.156, -4.259
   * - offsets deck, v1's steady step at reltol 1e-4 and 1e-5 (uV a period)
     - -0.52 and -0.05
     - -0.21 and -0.06
   * - offsets deck, the second output's step at reltol 1e-4 and 1e-5 (uV a period)
     - -5.70 and -5.71
     - -5.73 and -5.72
   * - CPU time of integ2_coeff, integ1_coeff and trim_step
     - 1,652, 1,267 and 1,092 s
     - 454, 427 and 395 s

Every coefficient moves by 0.03% or less, and the trim step by 0.25%. The
offsets decks were run for six steps in place of one, at reltol 1e-4 and
at 1e-5 (scratch copies of the model's deck at nominal tt). At 1e-4 the
first integrator's step differs by 0.3 uV a period between the two lines,
but at 1e-5 both read -0.05 to -0.06 uV, so the difference comes from the
tolerance and not from the line. At 1e-4 the tolerance moves it by 0.47 uV
on the whole line, which is 75 uV at vout, and by 0.15 uV on the pulsed
line. A first cut that drove the taps themselves with pulses cost about 40%
less in integ2_coeff, but it read the second integrator's step 0.30 uV a
period more negative at 1e-5, and its taps came up to 0.5 ns early.
The whole-line CPU times are from other runs. integ1_coeff's is from the
same day with more runs sharing the cores, and the other two are the wall
times of the clean-clone CI of 2026-12-25 with every core busy.

Loop benches
~~~~~~~~~~~~

The loop benches hold the clock phases at DC, one phase at a time, and break
the OTA's loop at its output by double injection. A 1e12 H choke from the
output to the inverting input sets the operating point and is open from 1 Hz
up.

ota1_loop closes OTA1's loop through OTA2 in its own integrator, with B, C1b's
switch into S2, C's switch and the 2 pF ADC load on vout. An earlier version
held vout on an ideal source. The banks D, E, B, C1a and C1c are the cells of
cells/capbanks.spice, so a new split reaches the bench without edits. The
figures below are from one run of each at each corner on 2026-12-25
(``signoff sim signoff/mulberry.toml ota1_loop --corner CORNER``), on the
schematic.

.. list-table:: OTA1 loop, worse phase, schematic
   :header-rows: 1

   * - Corner
     - OTA2 revision B, margin (deg)
     - OTA2 revision B, crossover (MHz)
     - earlier OTA2, margin (deg)
     - earlier OTA2, crossover (MHz)
     - vout on a source, margin (deg)
     - vout on a source, crossover (MHz)
   * - tt
     - 68.62
     - 2.01
     - 75.08
     - 1.88
     - 63.75
     - 2.19
   * - ss_cold
     - 74.42
     - 1.52
     - 77.14
     - 1.47
     - 67.73
     - 1.68
   * - ff_hot
     - 63.83
     - 2.71
     - 73.20
     - 2.45
     - 59.82
     - 2.92

The columns for OTA2 revision B use the split of 84 units (C1a 3, C1c 18, B
60) and come from a run of each corner on 2026-12-25 after the two were
merged. The other columns are the earlier OTA2 with the split of 36 units
(same date). With revision B the margin gains 3 to 7 degrees over the bench
with vout on a source, against 9 to 13 with the earlier OTA2. Revision B's
output impedance near the crossover was not measured.

With the earlier OTA2 the margin grew by 9 to 13 degrees. We measured the impedance at vout once in
the loaded deck at tt, phase 1, with an AC current into vout (a scratch copy
of the deck run with signoff's settings, not a committed bench). It is 0.89
kOhm at +57 degrees at 1 MHz and 1.26 kOhm at +29 degrees at 2 MHz, so OTA2's
closed-loop output is inductive near OTA1's crossover, and about a third of
E's 3.5 kOhm at 2 MHz. E in series with it draws more current from S1 than E
alone and is partly resistive. The feedback factor through D falls and gains a
phase lead, so the crossover moves down by about 15% and OTA1's higher poles
cost less phase. In the same scratch copy no second unity crossing was found
up to 1 GHz, and the gain margin was 16.9 dB at tt and 16.0 dB at ff_hot. At
the seven crossings (benches/crossings/corners.toml, same date) the loaded
margin is 72.2 degrees at worst, at ff_cold.

Layout of the second integrator
-------------------------------

integ2 is drawn by layout/integ2.tcl, which `make layout` runs in Magic. It
places the kit's device generators (magic::gencell with the sky130
generators) for every capacitor unit, switch and OTA2 device, wires them,
labels every port on metal2 in the top cell, and writes
build/layout/integ2.gds. Nothing it writes is committed.

The script reads the unit counts from lib/biquad.tcl (C1a 3, C1b 3, C1c 18,
B 59), the same place that the bank generator and the bench scripts read, and
draws and wires any split from them. The inner block is the squarest
rectangle of at least three rows that C1a, C1b and C1c fill exactly and that
is at least 2 C1b + 2 sites wide. B fills the squarest rectangle around it,
at least one site deep on every side, and a ring of dummies surrounds the
whole. Where no rectangle holds B exactly, as for 59 units, B leaves the
rectangle's top-left site to a dummy, whose top plate joins the dummy ring's
left column by a metal4 link in the channel above it and whose bottom plate
joins the ring's by metal3. The script stops with an error when neither
rectangle exists. C1b units sit
on the inner block's middle row from its second column, every other site, so
each has C1c on all four sides. C1a units sit on the row above, on C1b's
diagonals from the rightmost leftwards, and never beside a C1b. With the
present counts the array is a 14 x 9 grid of 6.92 um cap_mim_m3_1 units on
an 11.78 x 10.32 um site (8 x 3 inner block, B in 12 x 7 less its corner,
43 dummies), with rows counted from the bottom:

::

    row 8   D  D  D  D  D  D  D  D  D  D  D  D  D  D
    row 7   D  D  B  B  B  B  B  B  B  B  B  B  B  D
    row 6   D  B  B  B  B  B  B  B  B  B  B  B  B  D
    row 5   D  B  B  c  c  a  c  a  c  a  c  B  B  D
    row 4   D  B  B  c  b  c  b  c  b  c  c  B  B  D
    row 3   D  B  B  c  c  c  c  c  c  c  c  B  B  D
    row 2   D  B  B  B  B  B  B  B  B  B  B  B  B  D
    row 1   D  B  B  B  B  B  B  B  B  B  B  B  B  D
    row 0   D  D  D  D  D  D  D  D  D  D  D  D  D  D

    a C1a, b C1b, c C1c, B B, D dummy with both plates on vss

- C1b's four neighbours are C1c units, whose bottom plates sit on vcm.
- Top plates are joined on metal4 by tabs into the channels and bars along
  them, bottom plates by metal3 links between neighbours. x has bars in every
  other channel from the lowest and in the channel over the C1b row. A bar in
  the channel under the C1b row is cut from each C1b's bt tab to its bb tab,
  so that no x metal crosses bb there. With the present counts the inner
  block has three rows, so x has bars in both inner channels, and the lower
  one is cut at each of the three C1b units.
  Every B unit tabs into the channels on both sides except into the vcm
  frame, and bars run under and over the B rectangle.
- Every net leaves the array downwards on metal2 under the bottom plates,
  which shield it from the top plates above. bt and bb drop from each C1b
  into the channel under it, right of the x tab of the unit below, and bt
  jogs left under that unit, so the two wires run 6 um apart. bt leaves down
  the first C1b column and bb down the last. With more than one C1b unit,
  buses under the row below the C1b row collect the others, bt on metal1
  above bb on metal2, so that neither crosses a wire of its own layer.
- ab gathers on a metal2 bus under the C1a row and leaves down the rightmost
  C1a column, right of every C1b wire. Its vias sit right of the top plate,
  because via2 may not come within 0.1 um of the MIM layer. A second bus on
  vcm, above it, ties the C1c units of that row, because the unit over a C1b
  between two C1a units has no C1c neighbour. x and vcm leave down the inner
  block's last column.
- A metal4 frame on vcm runs in the channels between the inner block and the
  B ring, and catches the fringe field between the C1c and B top plates.
- The s2 bar under the B ring is cut where the ab wire passes under it. Each
  half still reaches a side of the ring.
- Metal2 tracks, one a net, run in two bands under the array. The upper band
  holds s2, bb, bt, x and ab with vcm and vss guards between them, the
  switches stand under it, and the lower band holds the phases and feeds the
  switches and OTA2. Terminals reach their tracks on metal3 risers, so no
  phase riser crosses the upper band.
- Every switch takes its gate contact on the bottom, the side of the phase
  tracks, and its gate drops straight down from the contact. The switches on
  s2, x and bb are drawn with 20% of their source and drain covered by
  contacts and metal1, because a full-width metal1 strip beside the gate
  carries most of the gate's coupling into that node (0.055 fF against 0.014
  fF for the 2/0.35 um PMOS of the x reset, extracted alone).
- OTA2 (revision B) stands left of the array, next to the s2 exit. It is
  drawn from one device table (name, kit device, w and l of a finger, nf,
  strip nets, gate nets, bulk and well) with every device of the schematic at
  its own nf, and every net of the table that has no track gets one in the
  lower band. The bias devices come first, then the second stage, the mirror
  and the PMOS load, tail and cascodes, and the input pair stands last,
  nearest the array, so that the s2 track stays short. A PMOS whose bulk is
  not vdd is marked "own" and gets its own n-well, spaced 1.4 um further from
  each neighbour: the two 600/1 um halves of the pair and the two cascodes,
  each with its well on tail. The two halves of the pair, the two cascodes
  and the two mirror devices are drawn as separate devices side by side, not
  interleaved. The nulling resistor is a res_high_po_0p69 of 30 um, and the
  compensation capacitor one 46 x 46 um cap_mim_m3_1, for which the script
  lifts the generator's 30 um limit.
- The vdd and vss tracks are 3 um wide. Their pins are labelled at the left
  ends, and OTA2 lies within 492 um of them, which is at most 164 squares of
  metal2 (about 20 Ohm at 0.125 Ohm a square), under 3 mV at the 140 uA of
  the design review (case 35) even if all of it were drawn at the far end.
  This is an estimate from the drawn geometry, because the extraction holds
  capacitance only.

signoff/integ2.toml (kind analog) holds the layout with its own copy of the
three corners and three rows: coefficient_extracted, which runs integ2_coeff
on the extracted netlist, and the two phase-coupling rows below. The whole
`signoff run signoff/integ2.toml -j 2` on the drawing with B of 60 units
(2026-12-25, 50 minutes of CPU, 31 minutes of wall time) found zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match of
114 devices and 14 ports, 3083 fF of extracted wiring and an area of
142,759 um2, and LVS caught the dummy-ring fault. The largest phase coupled
0.0276 fF into S2 (p2e) and 0.0331 fF into x (p2b). It failed on its
coefficient row: k2 read 1.643% low at tt, 1.570% at ss_cold and 1.878% at
ff_hot, against 1.0%, because of the capacitance from x and bt to the
substrate (see the design failures).

B now has 59 units, which answers that capacitance for the filter's
response (see the Noise section's split and the design failures). The same
run with `-j 3` on that drawing (2026-12-25, extracted layout) passed DRC,
LVS, the fault and both coupling rows with the same figures, and read k2
0.0062517 at tt, 0.0062562 at ss_cold and 0.0062368 at ff_hot. That is
0.027% above, 0.099% above and 0.211% below 1/160, but 1.64%, 1.57% and
1.87% below the capacitor-ratio value of B of 59 units (1/157.33), which is
what the coefficient row holds to 1%. Both coefficient rows therefore stay
in the pending list. Each corner took about 15 minutes of wall time on its
own core.

.. list-table:: Drawn figures of integ2 (make layout, 2026-12-25)
   :header-rows: 1

   * - Item
     - Figure
   * - Whole cell (array, OTA2, switches, tracks)
     - 655.5 x 217.8 um, 142,795 um2
   * - Capacitor array, 126 sites
     - 15,318 um2
   * - OTA2, bounding box of its devices with Rz and Cc
     - 491.6 x 52.5 um, 25,822 um2
   * - vdd and vss tracks
     - 3 um of metal2 each
   * - Other tracks
     - 0.4 um of metal2 on a 2 um pitch

The drawing before this one held the split C1a 2, C1b 1, C1c 13, B 20 and
the OTA2 before revision B, with the same array script. Its whole sign-off
run passed (2026-12-25, 30 minutes of CPU): an LVS match of 60 devices and
14 ports, 1068 fF of wiring, 65,846 um2, and integ2_coeff 0.200% low at tt,
0.232% at ss_cold and 0.273% at ff_hot, with the same phase couplings. The
drawing before the general array wiring, with both C1a units in one column,
read 0.133%, 0.201% and 0.216%. It had 0.21 fF more from ab to x, about
0.1% of C1a and of the order of the shift.

The earlier layout without the shielding passed `signoff run
signoff/integ2.toml --only lock,drc,lvs,pex,faults` with zero DRC errors in the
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

The extraction of the present drawing (`signoff extract signoff/integ2.toml
integ2`, build/extracted/integ2.spice, 2026-12-25) holds these couplings
between the sensitive nets. Every MIM unit also carries about 5.3 fF from its
top to its bottom plate in Magic's extraction, which is the same for every
unit and leaves the ratios alone, so it is listed apart. The weights were
8% of k2 per fF from ab (Design review, case 16), 1% per fF from x to S2 or
bb and from bt to bb, and 0.5% per fF from ab to x with the single C1b and
two C1a units of the old split, and they fall in proportion with C1b and C1a
of 3 units. The last column is the drawing of the split C1a 2, C1b 1,
C1c 13, B 20 with the OTA2 before revision B, extracted the same way.

.. list-table:: Couplings in the extracted netlist
   :header-rows: 1

   * - Nets
     - Extracted
     - Weight on k2
     - Split of 36 units
   * - ab to bb
     - 0.022 fF
     - 2.7% per fF
     - 0.011 fF
   * - ab to s2
     - 0.054 fF
     - 2.7% per fF
     - 0.038 fF
   * - x to s2
     - 0.114 fF
     - 0.33% per fF
     - 0.062 fF
   * - x to bb
     - 1.44 fF
     - 0.33% per fF
     - 0.40 fF
   * - bt to bb
     - 15.99 fF, of which about 15.9 fF is the three C1b units' own term
     - 0.33% per fF
     - 5.76 fF
   * - ab to x
     - 16.48 fF, of which about 15.9 fF is the three C1a units' own term
     - 0.33% per fF
     - 11.46 fF

Phase coupling and excursion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A phase edge couples charge into S2 that B hands on to vout, and the
charge nets to zero over a period, so the coefficient row never sees it. In
the first drawing p1 and p2eb each coupled 0.53 fF into S2, and vout stood
0.83 mV lower in p1, where the ADC samples it, than in p2. The phase tracks
now lie in the lower band, the summing nodes in the upper band behind the
vcm and vss guards, and the switch gates are driven from the phase side.

The command bench coupling (benches/post/coupling.tcl on lib/coupling.tcl)
reads every capacitor of the extracted netlist and sums each phase's
capacitance into s2, x and bb. A capacitor line that it cannot read is an
error. The rows phase_coupling_s2 and phase_coupling_x of signoff/integ2.toml
hold the largest phase into each node within 0.05 fF. The figures below are
from the extracted layout (`signoff extract signoff/integ2.toml integ2`,
2026-12-25), before on the first drawing and after on the present one. A
phase missing from the table couples nothing into the three nodes.

.. list-table:: Phase coupling from the extracted netlist, fF
   :header-rows: 1

   * - Phase
     - s2 before
     - s2 after
     - x before
     - x after
     - bb before
     - bb after
   * - p1
     - 0.537
     - 0
     - 0
     - 0.009
     - 0.207
     - 0.028
   * - p1b
     - 0
     - 0
     - 0
     - 0
     - 0.203
     - 0.027
   * - p1e
     - 0
     - 0
     - 0.025
     - 0.028
     - 0
     - 0
   * - p1eb
     - 0
     - 0
     - 0.026
     - 0.027
     - 0
     - 0
   * - p2
     - 0
     - 0
     - 0.230
     - 0.028
     - 0
     - 0
   * - p2b
     - 0
     - 0
     - 0.289
     - 0.033
     - 0
     - 0
   * - p2e
     - 0.020
     - 0.028
     - 0
     - 0
     - 0.203
     - 0.028
   * - p2eb
     - 0.532
     - 0.027
     - 0
     - 0
     - 0.203
     - 0.027

What is left comes from the switches whose own terminal is the node (sbs on
s2, sbx and sxr on x, sbbr and sbs on bb), between the gate and the metal of
that terminal. The model's own gate overlap is not in these figures.

The table's after columns are the drawing of the split C1a 2, C1b 1, C1c 13,
B 20. On the present drawing the coupling bench of the sign-off run
(2026-12-25, extracted layout) read the same figure for every phase and
node except two into x: p1 now couples nothing and p2 couples 0.0284 fF.
The largest phase into S2 is p2e at 0.0276 fF and into x p2b at 0.0331 fF.

The bench excursion (benches/excursion.sp) holds vin at vcm and the trim at
code 32, starts at rest by the 30-period shooting step, and reads vout's
average over the period from 2 to 3 us less its value 5 ns before p1e falls,
where the ADC samples. The row output_excursion of signoff/mulberry.toml
holds it within +-0.1 mV at every corner. The runs are `signoff sim
signoff/mulberry.toml excursion --corner CORNER` on 2026-12-25, with the
extracted integ2 and every other block from its schematic, before with the
first drawing in build/layout/integ2.gds and after with the shielded drawing
of the split C1a 2, C1b 1, C1c 13, B 20. The last column is the present
drawing (84-unit split, OTA2 revision B), each run taking 153 to 174 s of
CPU.

.. list-table:: Excursion at rest, extracted integ2
   :header-rows: 1

   * - Corner
     - Before
     - After
     - 84-unit split
     - Limit
   * - tt
     - +0.419 mV
     - -0.027 mV
     - -0.010 mV
     - +-0.1 mV
   * - ss_cold
     - +0.330 mV
     - -0.025 mV
     - -0.009 mV
     - +-0.1 mV
   * - ff_hot
     - +0.524 mV
     - -0.035 mV
     - -0.014 mV
     - +-0.1 mV

The tt figure before matches the 0.41 mV that the trim_step deck read
between the period average and the p1 value. Each run costs 92 to 109 s of
ngspice CPU (a 41-period run for the shooting step, then 3 periods), read from
the process while other simulations kept most cores busy.

Extracted figures
~~~~~~~~~~~~~~~~~

The table holds the runs on the first drawing. The shielded layout's
integ2_coeff figures are given with its sign-off run above.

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

.. list-table:: Areas printed by the layout script (make layout, make layout-plain, 2026-12-25)
   :header-rows: 1

   * - Drawing
     - Capacitor array
     - Whole cell
   * - PCT second integrator (3 + 3 + 18 + 59 units, 43 dummies)
     - 126 sites, 15,318 um2
     - 655.5 x 217.8 um, 142,795 um2
   * - Plain second integrator (1 + 160 units, 64 dummies), placed only
     - 225 sites, 27,353 um2
     - 667.2 x 277.8 um, 185,316 um2
   * - PCT second integrator of the old split (2 + 1 + 13 + 20 units, 28
       dummies) with the OTA2 before revision B
     - 64 sites, 7,780 um2
     - 351.6 x 187.3 um, 65,865 um2

The PCT array takes 56% of the plain one's area, and the whole cell 77%.
OTA2 revision B alone takes 491.6 x 52.5 um (25,822 um2, the bounding box
of its devices with Rz and Cc), and it sits on one row beside the switches,
which leaves the corner above it empty. The plain variant carries the same
OTA2. A plain integrator refers OTA2's noise to v1 with a gain of about 1
and would not need this pair (Design review, case 36), so the whole-cell
comparison against a plain design with an OTA2 sized for its own noise is
still open.

The whole biquad's capacitors, counted in unit sites of 121.6 um2 with no
dummies, came to 51,302 um2 with the old split (422 units), against 66,499
um2 for a plain E-type Fleischer-Laker design (547 units) and 39,145 to
41,455 um2 for a plain F-type one (322 to 341 units, the range of the design
review, case 9). That design saved 23% of capacitor area against the plain
E-type design and needed 24 to 31% more than the plain F-type one. The kept
split of 84 units brings the biquad to 470 units and 57,138 um2, 14% under
the plain E-type design and 38 to 46% over the plain F-type one (see Noise).

Simulation cost
---------------

The CPU cost of a whole-biquad clock period was measured here with the power
bench at tt, which simulates 30 periods of the whole macro with every block as
transistors. The figures below are for the first cut's pulse loop, and the
loop-free line that replaced it costs about 1.7 to 1.9 times as much (see the
end of this section):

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
eight cores busy meanwhile. All are on the schematic. The whole-circuit
benches were timed with the first cut's pulse loop and have not been timed
again with the loop-free line, which makes each period about 1.7 to 1.9 times
as dear. The nonoverlap and logic rows are for the line. The step_match,
model and flow rows are later runs with the line and the extracted integ2,
given with their commands in the Model and Clock generator flow sections.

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
     - 2 x 41 + 455 for the step, and about 28 at reltol 1e-4 for its block benches
     - 1,371 s
   * - model
     - 3, ten samples each
     - about 28 at reltol 1e-4 for the block benches at three temperatures, then the model in Icarus
     - 218 s (no mismatch)
   * - flow
     - none, the flow's own slow and fast corners
     - none, OpenROAD and OpenSTA
     - 55 s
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
   * - excursion
     - 3
     - 41 + 3, with the extracted integ2
     - 93 s (read from the process)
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
     - 3 (whole macro at rest, 0.1 ns steps)
     - 162 s (2026-12-25, see Clock generator)
   * - logic
     - one, with two SDF corners
     - 14 in Icarus, no ngspice
     - 2 s
   * - bias_startup
     - 3, three ramps
     - no clock
     - 4 s
   * - noise, tgate, ota1_gain, ota2_gain, ota1_loop, ota2_loop
     - 3
     - operating point, AC and .noise
     - 1 to 2 s each

The clean-clone CI run of 2026-12-25 (commit 376544a) took 81 minutes of
wall time on 8 cores. Its run folders give the wall time of each run, which
bounds its CPU time from above, because each run holds one thread. With OTA2 revision B drawn in integ2 (a larger
extracted netlist) and the loaded clock generator, the runs at tt took:

.. list-table:: Wall time of the runs at tt in the CI run of 2026-12-25
   :header-rows: 1

   * - Run
     - Wall time
   * - tr_sweep
     - 3,515 s
   * - step_match (command, all its decks)
     - 2,004 s
   * - integ2_coeff (extracted, 908 s at ss_cold)
     - 799 s
   * - integ1_coeff
     - 602 s
   * - trim_step, each of its six runs
     - 415 to 441 s
   * - model, one sample
     - 334 s
   * - tr_dc
     - 270 s
   * - nonoverlap
     - 229 s
   * - excursion
     - 147 s
   * - power
     - 121 s

tr_sweep alone holds one core for 59 minutes, so it sets most of CI's wall
time. The integ2 configuration took 16 minutes before it.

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

On the extracted netlist integ2_coeff took 6.7 to 7.3 minutes of CPU a corner
at reltol 1e-4 (the earlier 42-period ramps), against 6.8 minutes on the
schematic at tt, and step_match at tt took 7.3 minutes with the extracted
second integrator.

The first whole CI run on a clean clone (.ci/run, 2026-12-24, 8 cores) took
55 minutes of wall time, 3,314 s of it in signoff's spec check. signoff
starts the benches eight at a time in the order of the rows, so tr_sweep,
whose row comes eighth, started after 9 minutes and then ran alone for most
of its 46 minutes. Its two sines of about 1,200 periods at 1.2 s each set the
CI time, which is above the specification's aim of 30 minutes. The clock
generator, nine tenths of each period's cost, is where it would shrink most.

The clock generator of 33 clkdlybuf4s50_1 cells was measured against the
first cut's pulse loop with the power bench at tt (``signoff sim
signoff/mulberry.toml power --corner tt``, the pulse loop in a copy of the
project before the change). The two runs of a pair were started together on
a machine shared with other work, so both saw the same load.

.. list-table:: power bench at tt, user CPU time of the whole command
   :header-rows: 1

   * - Run
     - Pulse loop (s)
     - Loop-free line (s)
   * - first pair
     - 21.6
     - 37.1
   * - second pair
     - 22.8
     - 43.5

The line costs 1.24 to 1.45 s a period against 0.72 to 0.76 s for the pulse
loop, about 1.7 to 1.9 times as much, and the power figure is 241.97 uW
against 240.73 uW. The period is dearer for two reasons. The macro holds 404
transistors against 332 (22% more), and ngspice evaluates every one at every
time point. The line also gives 9,763 time points for the 30 periods against
7,114 (37% more), because each clk edge now runs through 33 cells in turn.
The cell count is set by clkdlybuf4s50_1, the slowest cell with a valid model
at ss, and by the fast Liberty, which is faster than the extracted cells. The
extraction itself adds little. A third pair, the line on the kit's bare cell
netlists against the extracted ones (a scratch copy of the configuration),
took 40.3 s against 44.7 s, with 9,732 time points against 9,763. The
earlier line of 34 dlygate4sd3_1 cells on the kit's bare netlists, whose ss
figures were invalid, had measured 37.1 and 40.3 s in two such pairs and
43.8 and 51.2 s in two direct ngspice runs, 1.24 to 1.71 s a period.

The whole .ci/run on a clean clone (2026-12-24, 8 cores, the loop-free
generator on extracted kit cells, integ2 extracted) took 39.5 minutes of wall
time and 200 minutes of CPU, against 57 minutes before the sweep was
rebuilt. Each run's wall time in that CI, from its run folder's files, is
below. Eight runs share the eight cores, so wall time is close to CPU time.

.. list-table:: Run times in the clean-clone CI, whole-circuit and block benches
   :header-rows: 1

   * - Bench
     - Clock periods
     - tt
     - ss_cold
     - ff_hot
   * - tr_sweep
     - 41 + 1,006
     - 1,929 s
     -
     -
   * - step_match
     - 2 x 41 + 456
     - 1,122 s
     - 1,202 s
     - 1,095 s
   * - integ2_coeff (biquad configuration)
     - 4 x 22, reltol 1e-4
     - 452 s
     - 509 s
     - 428 s
   * - integ2_coeff (integ2 configuration)
     - 4 x 22, reltol 1e-4
     - 375 s
     - 424 s
     - 355 s
   * - integ1_coeff
     - 4 x 14, reltol 1e-4
     - 375 s
     - 424 s
     - 365 s
   * - trim_step, and 5 samples at tt
     - 3 x 41
     - 272 s (241 to 283 s a sample)
     - 268 s
     - 246 s
   * - tr_dc
     - 2 x 41
     - 188 s
     - 197 s
     - 160 s
   * - power
     - 30
     - 92 s
     -
     -
   * - nonoverlap
     - 3
     - 86 s
     - 78 s
     - 75 s

The configurations run one after the other, integ2 first (7 minutes), then
the biquad, whose spec check took 1,930 s. tr_sweep started with the first
eight runs and ran for 32 minutes, so it sets the CI time. The run is above
the specification's aim of 30 minutes and far inside the 120-minute limit.
The clock generator's cost per period (1.7 to 1.9 times the pulse loop's) is
the lever, and the model's thirty runs are still to come.

With the model, the new step_match and the flow in, the whole .ci/run on a
clean clone (2026-12-24, commit bf4e3d3, 8 cores) took 82 minutes of wall
time: 11 minutes for the integ2 configuration, 3,179 s for the biquad's spec
check and 1,044 s for its faults check, which reruns integ1_e at every
corner under the swapped damping digits, startup under its planted fault and
the logic bench. The thirty model runs took 264 to 349 s of wall time each
(282 s on average), step_match 1,652, 1,782 and 1,580 s at tt, ss_cold and
ff_hot, and tr_sweep 2,886 s, from their run folders' files with every core
busy. The run is still inside the 120-minute limit and well over the 30-minute
aim. The model's thirty runs are about 140 CPU-minutes of it, and the clock
generator's cost per period in the model's block decks is the next lever.

On an 8-core host at 2.0 GHz the same CI did not finish. A whole-biquad
period there costs 5.6 s of CPU on an idle core and 7 to 8 s with every core
busy, and tr_sweep ran past its 90-minute time-out (see the design
failures). The block benches now run on the pulsed line (see Benches), and
tr_sweep runs its common period as four segments at once. At tt (`signoff
sim signoff/mulberry.toml tr_sweep --corner tt`, 2026-12-26, schematic with
integ2 extracted, other runs sharing the cores) the segmented bench with
whole quarters took 35 minutes of wall time. Its rest step took 242 s and
each segment 1,802 to 1,837 s of ngspice analysis time. The bench now
records only the first 125 periods of each quarter, which halves the
segments' time. Fitted from the first 125 samples of each segment of the
same run, f3db reads 1000.28 Hz, 0.35 Hz below the whole quarters.

.. list-table:: tr_sweep at tt, one run and four segments
   :header-rows: 1

   * - Figure
     - One run (2026-12-25)
     - Four segments (2026-12-26)
   * - f3db
     - 1000.10 Hz
     - 1000.63 Hz
   * - Ringing left from the start
     - 1.8 mV
     - 0.1 to 0.2 mV a segment
   * - Wall time
     - 59 minutes in CI
     - 35 minutes

The ideal equation gives 1000.36 Hz. The segments start closer to their
steady state, so less of the fit rests on the ideal pole pair, whose poles
are not quite the circuit's. Leaving out the first 10, 30 or 60 samples of
every segment moves f3db to 1000.64, 1000.67 and 1000.72 Hz. We did not run
the single deck again, so the 0.53 Hz between the two is not separated
further. The fit's residual is 1.6 uV rms over 1,000 samples, with gains of
-3.00486 dB at 1 kHz and -12.29672 dB at 2 kHz.

A clean-clone .ci/run with the pulsed line, the half-quarter segments and
one shooting step in step_match (2026-12-26, commit 7b826c0, 8 cores at 2.0
GHz) took 115 minutes. The biquad's spec check took 6,090 s, with the integ2
configuration (1,744 s of spec check on two cores) beside it, and its faults
check 787 s, most of it the damping fault's three integ1_coeff runs two at a
time. The spec check ended in ERROR, because tr_dc at ss_cold had not
finished within its 20 minutes. The run folders give each run's wall time with every core busy,
and eleven to thirteen runs shared the eight cores while tr_sweep's segments
and the integ2 configuration ran.

.. list-table:: Wall time of the runs in the clean-clone CI of 2026-12-26
   :header-rows: 1

   * - Bench
     - Clock periods
     - Wall time
   * - step_match
     - 41 + 455.5 whole, then the block benches
     - 5,283 to 5,726 s
   * - tr_sweep
     - 41, then 4 x 130.5 at once
     - 2,339 s (segments 1,790 to 1,857 s)
   * - tr_dc
     - 2 x 41
     - 1,104 and 1,163 s, over 1,200 s at ss_cold
   * - integ2_coeff
     - 1.1 + 4 x 22.45 pulsed, reltol 1e-4
     - 797 to 991 s
   * - model, 30 runs
     - about 34 pulsed at reltol 1e-4, then Icarus
     - 313 to 678 s
   * - nonoverlap
     - 3 whole, 0.1 ns steps
     - 610 to 619 s
   * - integ1_coeff
     - 1.1 + 4 x 14.45 pulsed, reltol 1e-4 (now 4 x 11.45)
     - 403 to 498 s
   * - excursion
     - 41 + 3 whole
     - 447 to 496 s
   * - trim_step, 3 corners and 5 samples
     - 1.1 + 3 x 41 pulsed
     - 380 to 459 s
   * - power
     - 30 whole
     - 438 s

A whole period took 10 to 14 s of wall time with eleven to thirteen runs on
the cores, against 5.6 s of CPU on an idle core, so step_match's 496 periods
set the critical path at 88 to 95 minutes, and nonoverlap, whose rows came
last, ran alone with step_match at the end. Since that run step_match runs
its block benches beside its transistor step, which takes their 6 to 8
minutes off that path, the generator's rows come first among the project's
rows, integ1_coeff takes 9 steps a run in place of 12 (which also shortens
the faults check), and tr_dc, excursion and power have 45, 20 and 20
minutes. With 9 steps a run integ1_coeff read g, c and e 0.0173, 0.0455 and
-0.0300% from G/D, C/D and E/D at tt, against 0.0161, 0.0452 and -0.0302%
with 12, in 259 s of CPU on an idle machine (`signoff sim`, 2026-12-26). The
step_match change was run once on a scratch copy whose step was cut to 20
periods, and its block benches ran beside the step until the short record
failed the bench as it must. No whole CI has been run on these changes. CI is still far above
the 30-minute aim and near the 120-minute limit on this host
(signoff/pending).

Clock generator flow
--------------------

The generator also goes through the stock OpenROAD flow for sky130hd
(`make flow`, which runs flow/nonoverlap.sh into build/flow). The flow takes
rtl/nonoverlap.sv through synthesis, floorplan, placement, clock-tree
synthesis, routing and the final reports with CORNERS = slow fast, which are
the logic bench's ss_n40C_1v60 and ff_n40C_1v95 Liberty. The die is 80 by
80 um with a core of 70 by 70 um, because the stock power grid needs room for
its met5 straps. The cells take 470 um2 of it.

Cells kept
~~~~~~~~~~

Left alone, the flow treats the line's cells as buffers and takes the line
apart. We keep it as drawn in the RTL:

- every instance and net is made dont_touch in a hook (flow/keep.tcl, the
  flow's FOOTPRINT_TCL) that runs ahead of the floorplan's repair;
- the ports get no buffers (DONT_BUFFER_PORTS);
- the flow sees clk as a virtual clock, so clock-tree synthesis finds no
  clock net and builds no tree.

The script then compares every instance of the RTL with the routed netlist
(6_final.v) and fails when one is missing, has another master, or when the
flow added a logic cell. All 33 clkdlybuf4s50_1 cells and the 11 tap and
driver cells were kept under their own names, and nothing was added. One
scratch run with the hook emptied (a copy of rtl, flow and lib) lost all 33
line cells and had four drivers resized to the _4 cells. The script failed
on the first missing cell, and the fast slacks read about -5 ns.

Constraints
~~~~~~~~~~~

The constraints (flow/constraint.sdc) time what the generator is for, the
non-overlap gap and the early lead, as data checks between the driver
outputs:

- every phase of the family that ends at a clk edge must end at least 5 ns
  before any phase of the other family starts (16 pairs at each edge);
- p1e and p1eb must end at least 3 ns before p1 and p1b, and p2e and p2eb
  before p2 and p2b.

The slack of a check is therefore its margin over the 5 ns or 3 ns of the
nonoverlap rows. Every cell and net delay is derated by 0.95 on the early
side and 1.05 on the late side. Each output carries the macro's load on its
phase (see Clock generator) and clk has a 0.8 ns transition, as in the logic
bench.

The timing runs make clk a real, propagated clock, so the line is its network
and each phase is a delayed copy of it. The two sides of a check share the
line up to the earlier tap, and the derate must not count those cells fast on
one side and slow on the other. With clk as a clock, OpenSTA gives that back
as reconvergence credit. With a virtual clock it does not, and the fast
corner read -0.23 ns in a scratch run on the Yosys netlist.

STA also gives an AND gate its earliest input for its earliest output edge,
whereas a phase starts only when its late tap (input B) arrives and ends with
its earlier input (A). Each clk edge is therefore timed in a run of its own,
with the arcs disabled that cannot make that edge's transitions. On the
falling edge the p1 family ends through A and the p2 family starts through
B, and on the rising edge the reverse.

The script times the routed design (6_final.odb) in OpenROAD with one
Liberty corner loaded at a time, in four runs. It extracts the wires again
with the kit's minimum RC rules (rules.openrcx.sky130A.min.calibre), because
every margin here grows with delay. On this small block the choice moved the
fast slack by a few ps only, with the earlier and2_2 and nand2_1 drivers
under 36 fF: 0.118 ns with the minimum rules, 0.121 ns with
the flow's own rules and the kit's nominal ones, and 0.124 ns with the
maximum ones (scratch runs on the same layout). The script does not take the
flow's own final report, which loads both corners in one session and keeps
the virtual clock, and which gave -0.09 ns.

Results
~~~~~~~

The violations are the detailed router's DRC violations, the nets over the
antenna rule in check_antennas on the routed design, and the signal nets
without a wire. Antenna pin violations are not added, because every such pin
is on a violating net.

.. list-table:: flow bench (``signoff sim signoff/mulberry.toml flow --corner tt``), routed layout with minimum-RC OpenRCX parasitics
   :header-rows: 1

   * - Figure
     - Slow (ss_n40C_1v60)
     - Fast (ff_n40C_1v95)
   * - worst slack, clk falling (ns)
     - 5.551
     - 0.157
   * - worst slack, clk rising (ns)
     - 7.032
     - 0.343
   * - slack (ns)
     - 5.551
     - 0.157
   * - violations
     - 0
     - 0
   * - line cells kept
     - 33 of 33
     - 33 of 33

At both corners the worst check is an early lead (p1e and p1eb against p1
and p1b on the falling edge). The worst gap margin is 0.334 ns at the fast
corner (p1b against the p2 family). The table is from one run on 2026-12-25
with the and2_4 and nand2_2 drivers and the macro's loads. With the earlier
and2_2 and nand2_1 drivers under 36 fF the slacks were 5.459 ns slow and
0.118 ns fast, and the worst gap margin 0.306 ns. Without the derate, a
scratch run of the fast corner with those drivers (with the flow's own SPEF)
gave a lead of 3.305 ns, against 3.40 ns in the logic bench on the RTL.

The bench took 60.1 s of CPU (46.3 s user and 13.8 s system) and 59.9 s of
wall time on the shared machine, with FLOW_CORES=1. With the earlier drivers
and two threads it had taken 54.6 s of CPU and 63.9 s of wall time, and
`make flow` alone 53 s of CPU and 51 s of wall time.

The shortened line (tests/faults/short_line.patch, a deliberate test bug)
drops cells 14 to 16, so both late taps come three cells earlier while the
lead stays. `make flow-short` applies it to a copy of rtl, flow and lib in
build/flow_short and passes only if a slack figure comes out negative. It gave
-0.537 ns at the fast corner (rising edge, -0.431 ns falling) and 5.570 ns at
the slow one, with all 30 remaining cells kept and no violations (2026-12-25,
and2_4 and nand2_2 drivers and the macro's loads).

Trim procedure
--------------

The production trim is a Tcl package (trimsearch, trim/trim.tcl) that talks
to the part only through a device command, so the same search serves the
model bench and the transistor biquad. A device holds vin at vcm, sets a
code, runs for a settling time and then returns vout averaged over each of a
number of whole clock periods.

The search measures codes 32, 0 and 63 first. The offset at code 32 is the
untrimmed offset, and the ends must fall with the code (a higher code moves
vout down). Ends that rise are refused as a reversed trim sign and no code is
returned. From code 0 the bits are then tried from bit 5 down, and a bit is
kept while the offset at the trial code is still positive. Every code that
was measured is remembered, and the kept code is the one with the smallest
offset in magnitude, ties going to the lower code. That picks the better of
the two codes on either side of zero, which the plain binary search does not.
Codes 32 and 63 are not measured twice, so a search takes at most 8 device
calls.
The defaults are 40 periods of settling and 8 averaged periods.
They are too short for a part that carries its state from code to code, on
which the search fails (signoff/pending).

.. list-table:: Device call and log
   :header-rows: 1

   * - Item
     - Form
   * - Call
     - ``{*}$device CODE SETTLE AVERAGE``
   * - First records
     - code CODE, then settle N (periods run before averaging, at least SETTLE)
   * - Periods
     - period k V for k = 1 to AVERAGE in order, V the mean of vout over period k
   * - Last records
     - vcm V (the reference), then end

A line out of order or of another kind, a missing record, a code other than
the one asked, a settle below SETTLE or a value that is not a plain number
fails the search. The offset is the mean of the period values less vcm.

.. list-table:: Result of trimsearch::run
   :header-rows: 1

   * - Key
     - Meaning
   * - code
     - kept code
   * - offset_before_mv, offset_after_mv
     - offset at code 32 and at the kept code
   * - offset_low_mv, offset_high_mv
     - offset at codes 0 and 63
   * - in_range
     - 1 when the offsets at codes 0 and 63 lie on either side of zero
   * - steps, periods
     - device calls, and clock periods simulated in all (settle plus average)

tests/trim_search.test drives the search with a test device that types out
logs from a file of 64 offsets a case (tests/cases), with a ramp of 0.3 mV a
period on top so that only the mean reads right. The cases are a known
offset (2.70 mV at code 32 and 0.53 mV a code, trimmed to code 37), the same
line reversed (refused, and trimmed to 37 with -slope positive), both orders
of the two codes around zero with the best code above and below the last
trial, and ranges that miss zero at either end. Truncated, garbled,
out-of-order and wrong-code logs must fail in read_log.

Transistor device
~~~~~~~~~~~~~~~~~

trim/transistors.tcl writes one ngspice deck a call: the whole macro from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, the code on trim0 to trim5, vin at vcm
through 1 kOhm, the clock through 1 kOhm with 1 ns edges and vout loaded with
2 pF. It starts in p2 with .ic on every floating node, as the other
whole-circuit benches do. The biquad rings for some 225 periods, so the
device settles by one shooting step over 41 periods (benches/shooting.ngspice)
and starts again at t = 0 from the corrected state. The correction is
divided by the ideal equation's ten-period matrix, because the file's own
step leaves about a tenth of the error (see the design failures). The run
from there gives 5 periods to the clock generator and then averages 8, each
over the whole period from one rising clock edge to the next. A call runs
54 periods, and its log reports the 46 before the averaged ones as settle.

Each call of a sample uses the same deck but for the code, so every run
draws the same mismatch from the sample's seed. For sample 1 at code 32 the
shooting step's rest output (0.294 mV) equals what trim_step reads for that
sample.

The whole-period average is not the value that the ADC samples in p1. At
codes 0, 32 and 63 on the three samples below, the average read 0.39 to
0.46 mV above the rest output in p1 that trim_step gives for the same
samples (`signoff sim signoff/mulberry.toml trim_step --corner tt --samples
3`, schematic with extracted integ2). After trim the output in p1 therefore
sits about 0.4 mV below zero. This is inferred from those codes and was not
run at the kept codes.

Recorded run
~~~~~~~~~~~~

`make trim-record` runs the search on three mismatch samples at tt with
every block as transistors, on the schematics except integ2, which is its
extracted layout (records/trim.toml, a command bench outside signoff/, so CI
never runs it). trim/record_doc.tcl writes doc/trim_record.rst from the run
folders, with every device call, and counts an offset after trim above the
specification's 1.0 mV, or a failed run, as a miss.

A call took 110 to 139 s of CPU, 2.0 to 2.6 s a period with other runs on the
machine. Each search took 8 calls and 432 periods, 986 to 1,022 s of CPU,
and the three samples ran in parallel in 17 minutes of wall time. An earlier
run of the same command, before the device's log reading moved into its own
procedure, gave the same codes and offsets to the last digit in 941 to 976 s.

.. list-table:: Trim on transistors, tt, whole-period averages (`make trim-record`, 2026-12-24)
   :header-rows: 1

   * - Sample
     - Code
     - Before trim
     - After trim
     - Step at the kept code
     - Codes 0 and 63
   * - 1
     - 33
     - +0.708 mV
     - +0.178 mV
     - 0.540 mV
     - +17.18 and -16.04 mV
   * - 2
     - 31
     - -0.509 mV
     - +0.038 mV
     - 0.557 mV
     - +16.62 and -17.83 mV
   * - 3
     - 34
     - +0.983 mV
     - -0.035 mV
     - 0.507 mV
     - +16.65 and -14.81 mV

Every sample meets the 1.0 mV limit and the 0.5 mV stretch. The step is the
offset difference between the kept code and its neighbour on the other side
of zero. These are three samples at one corner. The held code over
temperature and the rows on every sample belong to the model.

Model
-----

model/mulberry_lowpass.sv is the cycle-level real-number model of the
biquad. It runs in Icarus, one clock edge a period, and holds the equations
of the filter synthesis with each integrator's finite-gain leak and offset
added. Voltages are taken from vcm:

::

    vout[n] = vout[n-1] + k2 v1[n-1] - l2 vout[n-1] + b2
    v1[n]   = v1[n-1] + g vin[n] - c vout[n] - e (vout[n] - vout[n-1])
              - l1 v1[n-1] + b1(code)

The edge stands for the end of p2. vin[n] is the level that G holds at the
end of p1 of period n, and vout moves first in p2, so v1 sees the new vout
of the same period. The transistor benches sample at 0.45 us into each
period, in p1, so sample k holds vout and v1 after period k - 1 and the vin
of period k. The step bench compares sample k + 1 with the model's period k,
which is the alignment to the period that the held-out step of the design
review needed.

Every coefficient comes from a parameter file that the block benches write.
It holds one `name value` line for vcm, g, c, e, l1, k2, l2 and b2, one
`b1 code value` line for each of the 64 codes, and a last line `end`. The
model stops with $fatal, and vvp exits non-zero, on a missing file, a name
that is missing, unknown or given twice, a value that does not read as a
number, or a file without `end`.

Block benches
~~~~~~~~~~~~~

The model bench (benches/model/run.tcl, a command bench) runs three decks
at the corner's process and supply and the sample's mismatch seed, each
behind the corner's header and cells:

- benches/model/integrators.sp holds both integrators behind the clock
  generator's drivers on the pulsed line (see Benches), with the bias and the
  trim DAC at code 32. The first integrator
  sees a known vin and a known vout (a level and a step a period) and feeds
  its v1 to the second integrator, whose output integrates freely into E and
  the 2 pF ADC load. Four runs of two steps after two start periods, with v1
  and the second output started on either side of vcm, at reltol 1e-4 and
  the corner's own temperature.
- benches/model/offsets.sp is the same circuit with vin, the first
  integrator's vout and both starts at vcm, so each integrator steps by its
  own offset. One step after two start periods, at -40, 27 and 85 C.
- benches/model/trim.sp holds OTA1 as a follower at vcm with the bias and
  the DAC, through a servo at 1e-10 Hz. At DC it gives OTA1's offset at each
  of the 64 codes, and at 1 Hz its open-loop gain A1, at -40, 27 and 85 C.

The offset and trim decks set their temperature with a `.temp` after the
corner's header, so process and supply never count as drift. Each prints the
temperature at the devices and the threshold of OTA1's input device, which
the bench copies into its log (at tt, sample 1: 662.7, 602.6 and 550.4 mV at
-40, 27 and 85 C).

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Deck
     - Taken as
   * - g, c, e
     - integrators, corner temperature
     - least squares of dv1 = g (vin - vcm) - c (vout' - vcm) - e (vout' - vout) + b1 over 8 steps
   * - k2, l2
     - integrators, corner temperature
     - least squares of dvout = k2 (v1 - vcm) - l2 (vout - vcm) + b2 over 8 steps
   * - l1
     - trim, each temperature
     - (g + c) / A1, because S1 sits at -v1 / A1 and G and C carry it into D once a period
   * - b1 at code 32, b2
     - offsets, each temperature
     - one step of the flat run, less the leaks
   * - b1 at the other codes
     - trim, each temperature
     - b1 at code 32 plus (g + c) times OTA1's change of offset from code 32

The ramps' own offsets are printed (ramp_b1_uv, ramp_b2_uv) and not used, so
that every temperature's offsets come from the same flat run. The code shape
was checked once against transient runs at codes 32 and 63 (tt, sample 1,
reltol 1e-4): b1 moved by -94.3 uV there and by -95.7 uV from the DC offsets.

Model figures
~~~~~~~~~~~~~

The bench compiles the model once a run and drives it through
model/model_tb.sv, which reads vin a period from a file and logs v1 and vout
after each period (lib/model.tcl).

- f3db_hz, dc_gain_db and atten_10k_db come from the model's impulse
  response at the corner's temperature: 12,000 periods with vin raised by
  0.1 V in the first period, less the same run at rest, which takes out the
  offset and the start. H at a frequency is the sum of the taps against the
  clock's phase (lib/response.tcl), and f3db is found by bisection against
  the DC gain. The pole pair has died by exp(-53) at the end.
- The trim runs trimsearch::run on a model device at the 27 C parameter
  file. The device sets the code, holds vin at vcm for 6,000 periods (the
  pole pair dies by exp(-27)), reports that as its settle count, and logs
  each averaged period's vout. offset_untrimmed_mv is the offset at code 32,
  offset_trimmed_mv the magnitude at the kept code, and trim_headroom_mv
  comes from trim::headroom with codes 0, 32 and 63.
- offset_held_mv is the largest magnitude of the offset at the kept code
  with the -40, 27 and 85 C parameter files.

tests/model.test holds the model against H(z). The ideal capacitor ratios as
a parameter file give 1000.4 Hz, 0.000 dB and -40.0 dB at 10 kHz, and k2, e,
g or c doubled give what H(z) gives for them, so a dropped or swapped
coefficient shows. tests/integrators.test fits ramps made from known
coefficients. Both hold garbled, short and missing inputs, which must fail.

Cost of a model run
~~~~~~~~~~~~~~~~~~~

A clock period of the integrators deck costs about 7.5 s of CPU at reltol
1e-4 with both integrators and the loop-free clock generator (225 s for 29.8
periods in `signoff sim signoff/mulberry.toml model --corner tt --samples 0`,
build/signoff/model_tt), about twice the 3.5 s that the plan assumed, so the
bench is cut to about 18 periods of ramps and 10 of offsets.

.. list-table:: Model bench budget, one run
   :header-rows: 1

   * - Deck
     - Runs
     - Clock periods
     - Tolerance
   * - integrators
     - 4, corner temperature
     - 4 x 4.45
     - reltol 1e-4
   * - offsets
     - 3, one a temperature
     - 3 x 3.46
     - reltol 1e-4
   * - trim
     - 3, one a temperature
     - none (64 operating points and one AC point)
     - default
   * - model in Icarus
     - 2 response runs, 8 trim search runs and 3 held-code runs
     - 24,000 and 11 x 6,008 model periods
     -

The ramps were cut from five steps a run to two after a check on the same
runs. Refitting the five-step ramps of build/signoff/model_tt (nominal tt)
and of both samples of a two-sample run with only their first two steps moved
g by at most 0.003%, c by 0.011%, e by 0.001% and k2 by 0.004%, and l2 from
2.11e-6 to 2.34e-6, which leaves the model's figures where they were.

One nominal run of the final bench took 218 s of CPU at tt, 239 s at ss_cold
and 214 s at ff_hot (`make model-offset-codes`, three runs side by side,
user time of each `signoff sim`). Earlier cuts took 312 s with 4 x 8.45 and
3 x 4.45 periods and 331 s with 4 x 7.45 and 3 x 3.46 periods (nominal tt),
on a machine that other runs kept six to eight cores busy. The thirty CI
runs come to about 115 CPU-minutes.

The step bench now runs its own block benches (the integrators deck at the
corner's temperature, then the offsets and trim decks at the same
temperature) beside the transistor step, and the model from the step's first
sample.

Offset over every code
~~~~~~~~~~~~~~~~~~~~~~

`make model-offset-codes` (outside CI) runs the model bench once a corner
without mismatch and then the model at every code with each temperature's
parameter file (scripts/model_offset_codes.tcl, table in
build/model-codes/offsets.txt). From the run of 2026-12-24, model figures:

.. list-table:: Model output offset by code, nominal, mV
   :header-rows: 1

   * - Corner
     - Temperature
     - Code 0
     - Code 32
     - Code 63
     - Step between codes
   * - tt
     - -40 C
     - +12.344
     - -0.193
     - -12.354
     - 0.391 to 0.394
   * - tt
     - 27 C
     - +15.219
     - -0.152
     - -15.063
     - 0.480 to 0.483
   * - tt
     - 85 C
     - +17.791
     - -0.110
     - -17.480
     - 0.559 to 0.563
   * - ss_cold
     - -40 C
     - +11.773
     - -0.274
     - -11.937
     - 0.371 to 0.397
   * - ss_cold
     - 27 C
     - +14.552
     - -0.235
     - -14.561
     - 0.457 to 0.483
   * - ss_cold
     - 85 C
     - +17.057
     - -0.162
     - -16.850
     - 0.533 to 0.558
   * - ff_hot
     - -40 C
     - +13.078
     - -0.079
     - -12.864
     - 0.387 to 0.419
   * - ff_hot
     - 27 C
     - +16.212
     - +0.056
     - -15.641
     - 0.481 to 0.513
   * - ff_hot
     - 85 C
     - +18.994
     - +0.136
     - -18.185
     - 0.566 to 0.598

Every step is positive, so the model's trim is monotonic everywhere. The
step grows by about 43% from -40 to 85 C at every corner, because the DAC's
current follows the bias. A code held far from 32 therefore drifts with
temperature even where the offset does not: a sample that needs 8 mV of
trim at 27 C (about 17 codes) would move by about 1.3 mV at 85 C and 1.5 mV
at -40 C from the step alone, half of the held-offset row's 3 mV. The nominal runs
sit within one code of 32, so they do not show it.

Output spectrum with the gain over the swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An OTA's virtual ground sits at -v/A, so an integrator holds the charge of
v (1 + load/A(v)), where load is the capacitance on the virtual ground over
the integrating capacitor. The block benches fit the coefficients with the
gain at vcm. The model can also take a table of an OTA's gain over its
output level (lines swing2 LEVEL GAIN_DB with load2), and then adds only the
change of the held charge over the swing. With no table it is unchanged.

`make model-spectrum` (outside CI, scripts/model_spectrum.tcl) takes each
corner's nominal parameter file at the corner's own temperature from `make
model-offset-codes`, adds OTA2's gain at vout 0.5, 0.7, 0.9, 1.1 and 1.35 V
from an ota2_gain run at the corner (schematic) with a load of 1.05 (B, C1b
and the wiring on S2), and runs the model for 20,000 periods to settle and
65,536 periods of record with a 0.4 V tone at vin. The harmonics 2 to 5 are
read at their own bins (lib/spectrum.tcl). The same runs without the table
give the floor of the arithmetic. From the run of 2026-12-24, model figures:

.. list-table:: Model output harmonics with OTA2's gain over the swing
   :header-rows: 1

   * - Corner
     - Tone
     - vout peak
     - HD2
     - HD3
     - THD (2 to 5)
     - THD, gain held
   * - tt
     - 198.4 Hz
     - 0.400 V
     - -130.1 dB
     - -120.1 dB
     - -119.7 dB
     - -283.6 dB
   * - tt
     - 930.8 Hz
     - 0.303 V
     - -115.4 dB
     - -115.3 dB
     - -112.3 dB
     - -277.0 dB
   * - ss_cold
     - 198.4 Hz
     - 0.400 V
     - -120.6 dB
     - -113.9 dB
     - -112.2 dB
     - -284.7 dB
   * - ss_cold
     - 930.8 Hz
     - 0.302 V
     - -113.7 dB
     - -110.2 dB
     - -108.2 dB
     - -279.2 dB
   * - ff_hot
     - 198.4 Hz
     - 0.400 V
     - -113.9 dB
     - -114.9 dB
     - -111.3 dB
     - -284.6 dB
   * - ff_hot
     - 930.8 Hz
     - 0.302 V
     - -101.3 dB
     - -110.2 dB
     - -100.8 dB
     - -285.4 dB

OTA2's gain over the swing keeps the distortion near -100 dB or below at
every corner, far under what the sensor's ADC resolves. This record leaves
out OTA1's gain over its own swing (the ota1_gain bench reads it at mid
swing only), the switches' charge injection against level, and the voltage
coefficient of the MIM capacitors, none of which the model holds. The whole
target took 85 s of CPU with the ota2_gain runs.

Model figures at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two mismatch samples at each corner, from `signoff sim signoff/mulberry.toml
model --corner CORNER --samples 2` (2026-12-24, build/signoff/model_tt2,
model_ss_cold2 and model_ff_hot2), and the nominal runs of `make
model-offset-codes`. All are model figures, from parameters that the block
benches took with integ2 as extracted and every other block as schematic.
signoff's table calls them "on the schematic".

.. list-table:: Model figures
   :header-rows: 1

   * - Figure
     - tt nominal
     - tt, 2 samples
     - ss_cold, 2 samples
     - ff_hot, 2 samples
     - Limit
   * - f3db
     - 1000.250 Hz
     - 1000.842, 1001.484 Hz
     - 999.982, 1000.250 Hz
     - 1000.338, 1000.773 Hz
     - 980 to 1020 Hz
   * - DC gain
     - +0.00110 dB
     - -0.00488, -0.01476 dB
     - -0.00260, -0.01051 dB
     - -0.00593, -0.01423 dB
     - -0.1 to 0.1 dB
   * - Attenuation at 10 kHz
     - 40.025 dB
     - 40.027, 40.028 dB
     - 40.044, 40.045 dB
     - 40.035, 40.037 dB
     - 38 dB at least
   * - Offset at code 32
     - -0.152 mV
     - -0.863, -0.338 mV
     - -0.743, -0.335 mV
     - -1.001, -0.002 mV
     - reported
   * - Offset after trim at 27 C
     - 0.152 mV
     - 0.154, 0.160 mV
     - 0.167, 0.207 mV
     - 0.048, 0.002 mV
     - 1.0 mV at most
   * - Trim headroom
     - 15.22 mV
     - 14.78, 15.34 mV
     - 14.33, 14.79 mV
     - 15.40, 16.43 mV
     - 0 mV at least
   * - Offset with the code held, -40 to 85 C
     - 0.193 mV
     - 0.261, 0.334 mV
     - 0.212, 0.278 mV
     - 0.358, 0.228 mV
     - 3.0 mV at most

At tt without mismatch the model's f3db of 1000.250 Hz lies 0.32 Hz (0.03%)
above the transistors' 999.93 Hz (tr_sweep at tt with integ2 extracted, the
clean-clone CI run of 2026-12-24). The ideal equation gives 1000.36 Hz. The
samples' f3db moves with their capacitor mismatch, because g, c, e and k2
are each taken from the sample's own ramps.

Model offset against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset rows judge the model. trim_step runs at ngspice's default
tolerance, at which its absolute offsets are not settled, while its step and
reach are, so only its step and reach are compared with the model. Without
mismatch at tt, trim_step (schematic with integ2 extracted, the rest output
in p1, clean-clone CI run of 2026-12-24) gives a step of 0.528 mV, and vout
moves 16.5 mV up at code 0 and 16.8 mV down at code 63 from its level at
code 32. The model reads -0.15, +15.22 and -15.06 mV at codes 32, 0 and 63,
a reach of 15.4 mV up and 14.9 mV down, with steps of 0.480 to 0.483 mV
(`make model-offset-codes`). The model's reach falls short of the
transistors' by 1.1 mV at code 0 and 1.9 mV at code 63, about two and three
and a half trim steps.

Sample by sample the two do not line up either. The three samples of `make
trim-record` read +0.71, -0.51 and +0.98 mV at code 32 (whole-period
averages), and the model's samples 1 to 3 at tt in the same CI run read
-0.34, -0.86 and -0.84 mV. Whether signoff gives a device the same draw in
the model's block decks as in the whole-biquad deck was not checked.

The model's rows keep a wide margin (0.22 mV at most after trim against
1.0 mV, and 0.55 mV held against 3 mV, over the 30 samples of that run), so the gap does not change their
verdict. It does limit what the model's offsets say about the transistors,
and it stands in signoff/pending until the offset and trim-step extraction
(b1 from the integrators deck with vout forced, the trim step from OTA1's
DC offset) is brought within a trim step of the transistors.

Transistor step against the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

step_match is a command bench (benches/model/step_match.tcl). It runs the
transistor step of benches/step_match.sp (one shooting step, 5 periods for
the generator, 50 at rest and 400 after a 0.4 V step, integ2 extracted),
then its own integrators, offsets and trim decks at the corner, and then the
model from the step's first sample (its v1 and vout), fed the vin of each
sample. It prints:

- error_pct, the largest magnitude of the transistors' vout less the
  model's over the 400 periods after the step, as a share of the step
  height;
- rest_error_pct, the same over the 50 periods before the step;
- drift_pct and rise_400_pct, as before.

From `signoff sim signoff/mulberry.toml step_match --corner CORNER`
(build/signoff/step_tt, step_ss_cold and step_ff_hot, 2026-12-24),
transistors with integ2 extracted against the model:

.. list-table:: step_match
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - error_pct
     - 0.233%
     - 0.066%
     - 0.140%
     - 1% at most
   * - rest_error_pct
     - 0.004%
     - 0.014%
     - 0.048%
     -
   * - drift_pct
     - 0.0011%
     - 0.0022%
     - 0.0014%
     - 0.1% at most
   * - rise_400_pct
     - 86.50%
     - 86.82%
     - 86.58%
     -
   * - CPU time
     - 1,371 s
     - 1,555 s
     - 1,325 s
     -

The tt run compares with 1,122 s for the transistor step alone in the
clean-clone CI run. The step is budgeted at 2 x 41 + 455 periods at the
default tolerance and the block benches at about 28 periods at reltol 1e-4.
The ss_cold and ff_hot runs ran side by side.

At tt the difference grows steadily after the step, from about 0.001% at 5
periods to 0.233% at period 400, with the model ahead. The alignment holds: the
transistors' vout first moves two samples after the step, as the model's
does. A scratch sweep of the model's parameters against an earlier tt run of
the same bench (five-step ramps, error 0.235%) showed that most of it is not
in the fitted coefficients, because the ideal ratios in their place gave
0.244%. e raised by 0.5% brought the difference to 0.045%, and no leak up to
twenty times the fitted one did, so the transistors damp this 0.4 V step
slightly more than the 0.1 V ramps show.

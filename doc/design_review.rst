Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. Each finding below is a failing case
worked through by hand, with its fix and the bench or run that covers it. A
second reading of the plan and the specification added case 10. A case whose
covering part is not built yet names that part, and the part stands on the
pending list until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0
     - A trim DAC across OTA2's load moves only v1, because at DC the first
       integrator's charge balance sets vout = (G/C) vin + (1 + G/C) Vos1 +
       Qinj1/C. The search would find no slope.
     - serious
     - The DAC sits across OTA1's first-stage load, a departure from the
       block list of the specification that the README states.
     - trim_step bench (codes 0, 32 and 63 seen at vout), rows
       trim_step_size, trim_range_low and trim_range_high. The trim
       procedure's known-offset test is pending with the procedure.
   * - 1
     - At ss, -40 C and 1.62 V a standard-threshold gate passing 0.9 V is
       off (0.44 MOhm for 2/4 um), so C1c cannot reset within a phase.
     - serious
     - nfet_01v8_lvt and pfet_01v8_lvt gates with L = 0.35 um and a budget
       of Ron C below 30 ns.
     - tgate bench at every corner, row switch_settling. The crossings run
       is pending.
   * - 2
     - S2 sits at -vout/A2, and with C1a = C1b = 1 and B = 10 the PCT leak
       is 0.094/A2, and at A2 = 600 f3db falls to 980 Hz.
     - serious
     - Split C1a = 2, C1b = 1, C1c = 13, B = 20, OTA2 gain of 70 dB or more
       over the vout swing, and a coefficient bench that fits k2 and the
       leak together over ramps of both signs.
     - integ2_coeff bench (figures k2, leak, error_pct), ota2_gain bench
       (row ota2_dc_gain). The model's leak term is pending with the model.
   * - 3
     - With C1c on the outer ring, node X runs 170 to 200 um of metal4
       (13 to 15 fF), which is 0.8 to 1.0% of the 1.6 pF sharing node.
     - serious
     - C1c is the inner ring round C1a and C1b, and B the outer ring.
     - The coefficient rows on the extracted layout (coefficient_extracted
       in the second integrator's own configuration, and coefficient in the
       biquad's, which now simulates the extracted netlist).
   * - 4
     - S1, S2 and X have no DC path, so ngspice parks them near vdd/2 and
       the first clock edges kick v1 by 0.22 V.
     - serious
     - Every whole-circuit bench sets .ic on every floating node, starting
       in p2 with v1 and vout at their rest values, and the step bench
       takes its rest state from two shooting steps.
     - Row step_drift (vout drift before the step below 0.1% of the step).
   * - 5
     - A start-up bench whose reference comes from an operating point can
       agree with a dead bias at zero current, and ngspice replaces a
       failed operating point by a transient one without an error.
     - serious
     - The reference run is forced into its operating state by .ic with vdd
       up, a second run starts from zero current with vdd up, and a log
       scan fails the bench on a transient operating point. Rows for the
       start-up branch current after release and for the reference current
       against its hand formula.
     - bias_startup bench, locked row startup and the project's bias rows,
       and the planted fault on the start-up device.
   * - 6
     - With corners at fixed temperatures the held code would be judged
       across processes, counting process and supply shifts as drift
       (3.8 mV estimated against 3 mV).
     - serious
     - At each corner's process and supply the model bench runs its block
       benches at -40, 27 and 85 C, trims at 27 C and holds that code.
     - Model rows offset_trimmed and offset_held, pending with the model.
   * - 7
     - Runs that start at vcm need 1,300 periods before the transient dies,
       so CI would take 40 minutes or more.
     - serious
     - Runs start at their settled state, tr_dc uses two levels whose common
       transient cancels, tr_sweep starts each sine in the steady state of
       the difference equation, and longer sweeps are make targets.
     - The CI time and the cost of a period recorded in the design note.
   * - 8
     - Each time C1b leaves S2 it leaves kT C1b of charge noise in B, which
       is 256 kT/u at v1 with the first split, against 16 kT/u in the plan.
     - moderate
     - The re-split of case 2 gives 64 kT/u, both OTAs get large input
       pairs, and the noise bench adds the sampled terms to the .noise
       result as an estimate.
     - noise bench (stretch row noise).
   * - 9
     - E-type damping makes E 225 units, and a plain F-type Fleischer-Laker
       of the same response needs about 322 to 341 units, fewer than 422.
     - moderate
     - The datasheet reports the area against both plain designs.
     - The area report of the layout script, pending with the layout.
   * - 10
     - DC gain is G/C, two single units. If the model keeps g = c = 1/159 on
       every sample, its dc_gain and f3db rows pass on ideal ratios whatever
       the mismatch. The case's example (G 0.8% high, C 0.8% low) is about
       twelve sigma of the kit's unit mismatch (0.066%). A one-off ngspice
       run here of 200 unit pairs at tt with the kit's mismatch switched on
       gave a G/C sigma of 0.10% and a worst pair of +0.028 dB, so the
       circuit holds its DC gain, but the rule holds.
     - moderate
     - The model must take g, c and e, like k2, from a bench of integ1 run
       with each sample's capacitor mismatch, at the same corner and seed.
     - Pending with the model (item model-integ1-coefficients).

A review of the first cut, run as a new user would on a clean clone, and a
second reading of the revised plan added cases 11 to 19.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A clean-clone CI took 57 minutes on 8 cores, 46 of them in tr_sweep,
       which started only after integ2_coeff.
     - serious
     - tr_sweep is one transient of two tones over a common period, the
       longest rows run first, tr_dc and integ2_coeff are shortened, and
       every bench is budgeted in periods.
     - The bench CPU times and the CI wall time in the design note.
   * - 12
     - From an all-X start the generator's pulse loop stays X in Icarus
       whatever clk does, so the reset test fails on all eight outputs.
     - serious
     - A structure in which clk forces every output within two periods,
       with every nonoverlap row kept.
     - Row logic_unknowns (the reset test in the logic bench) and the
       nonoverlap rows.
   * - 13
     - The noise estimate is 65 uV at tt against the 50 uV stretch, 51 uV of
       it from C1b's sampled charge through the 8:1 sharing.
     - moderate
     - The split was analysed and a C1b of 4 units simulated (48.1 uV at tt,
       54.6 uV at ff_hot). It was not kept, for its phase margin, coefficient
       and area costs; the stretch stays unmet.
     - The noise stretch row and the noise section of the design note.
   * - 14
     - g, c and e are never measured, so the model would take ideal ratios
       for the first integrator.
     - serious
     - A bench integ1_coeff fits g, c, e and the per-period offset at every
       corner, with a row on each, and the model takes them.
     - The rows integ1_g, integ1_c and integ1_e at every corner; the
       model that takes them is pending.
   * - 15
     - Sine benches start at the ideal state, so the offset's ringing biases
       the fit; tr_sweep's 993.6 Hz carries about 5 Hz of it.
     - moderate
     - Each sine starts at the circuit's rest state (one shooting step at
       vin = vcm) plus the ideal sine state.
     - tr_sweep before and after, side by side in the design note.
   * - 16
     - A coupling from C1a's bottom plate to C1b's reaches S2 unshared, 8% of
       k2 per fF, so an adjacent C1a unit reads k2 about 2.4% high.
     - serious
     - C1b's neighbours are C1c units only, C1a sits on the diagonals, and
       the ab and x wires keep away from S2 and C1b's bottom plate.
     - The coefficient row on the extracted core (integ2_coeff in both
       configurations, and coefficient_extracted in the second
       integrator's own).
   * - 17
     - The model bench as planned costs 15 to 45 CPU-minutes a run, 8 to 22
       CPU-hours for thirty runs.
     - serious
     - The model's block benches are budgeted in periods, about 4
       CPU-minutes a run, measured on one run before all thirty.
     - The model bench's recorded CPU time, pending with the model.
   * - 18
     - A larger split for the noise stretch would force the drawing, its
       fault and every extracted run to be redone.
     - moderate
     - The clock generator and the split are settled, each with its review,
       before the coefficient, crossing and mismatch runs and the drawing.
     - The order of the work, and the rows of this table for cases 12
       and 13.
   * - 19
     - With zero-delay cell models every tap equals clk, so a bench of
       settled levels passes an overlap; a virtual clock leaves 990 ns of
       slack whatever the line does.
     - serious
     - The self-checking bench runs with SDF delays of the slow and fast
       Liberty and checks gap and lead in ns; the flow's constraints time
       the gap and the lead on the routed netlist.
     - Row logic_failures with its planted fault (an early copy one tap
       late). The flow slack rows are pending until the flow script
       exists.

The loop-free clock generator that answers case 12 changes the architecture,
so it was reviewed before anything was built on it, by reading, hand
calculation and scratch runs in ngspice, Magic, OpenSTA and Icarus. The first
cut of it was a 34-cell line of dlygate4sd3_1 carrying clk, with the early
copies from clk and line13 and the late taps from line34.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - dlygate4sd3_1 holds the kit's only pfet_01v8_hvt at W 0.42 and
       L 0.5. That model bin is a fatal model error at ss, and with model
       checks off, as the simulation header sets them, the run goes on. The
       cell then runs
       faster at ss than at tt, so the ss figures of the line were invalid.
       The kit's slow Liberty gives a width of 475.3 ns against 480 and a
       p1 to p1b skew of 0.33 ns against 0.3.
     - serious
     - A delay cell whose ss model is valid, drivers balanced at the slow
       Liberty corner, and a check of the ss_cold log for model errors.
     - nonoverlap rows at ss_cold, and the logic bench at the slow Liberty
       corner.
   * - 21
     - The kit's cell netlists carry no junction areas and the line nets no
       wire load. Extracted from the kit's layout, dlygate4sd3_1 takes
       0.375 ns at ff, -40 C and 1.98 V against 0.245 ns bare, so the line
       was about ten cells too long, which made a whole-biquad period 19 to
       26% dearer than with the pulse loop.
     - serious
     - The generator's cells are simulated as extracted from the kit's
       layout with estimated wire loads, and the taps are derived again at
       the fast crossing.
     - nonoverlap rows at every corner, the crossings run, and the power
       deck's CPU time in the design note.
   * - 22
     - An early copy taken one tap late (p1e from line01) reads a lead of
       3.35 ns in ngspice at ff_hot and 4.29 ns with fast SDF delays, so a
       bench that only checks the 3 ns limit passes the slip.
     - moderate
     - The logic bench also checks each phase edge against the arrival of
       its own source in the same run, within half a cell delay, and the
       planted logic fault is that one-tap slip.
     - logic_failures with the planted logic fault.
   * - 23
     - The design note claimed that no generator forced by clk can reuse its
       line, named the wrong fastest corner, and left out its own direct CPU
       runs.
     - minor
     - The statements are corrected. A reused line needs one loop for each
       edge, so it saves no cells.
     - The design note.
   * - 24
     - The pending reason of logic_unknowns still named the pulse loop.
     - minor
     - The reason names the missing reset test until it exists.
     - signoff/pending.

Review of the landed specification
----------------------------------

The landed macro was read as netlists, benches, layout script and waveforms,
run as a new user would on a clean clone with an empty HOME, and probed with
short runs of its own benches. One reviewer who had no part in the design
read it as well. Cases 30 to 34 come from a second reading of the revisions
that answer cases 25 to 29, by hand calculation and two operating points of
single kit devices, before any of them was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The trim search settles 40 periods and averages 8, while the pole
       pair decays with a time constant of 225 periods. A part on a tester
       carries its state from code to code, so after 48 periods about 3% of
       a code change has reached vout. A state-carrying device made the
       search refuse every part tried as a reversed trim sign.
     - serious
     - The settle comes from the pole pair (about 1,400 periods for a
       full-range change), and the model device carries its state from call
       to call and runs exactly the periods asked.
     - Pending as trim-tester-settle, with the state-carrying trim tests.
   * - 26
     - In the drawn core p1 and p2eb each couple about 0.53 fF into S2, so
       vout steps by about 0.48 mV at every phase edge. At rest, vout in p1
       (where the ADC samples) read 0.83 mV under its p2 level, and the
       whole-period average 0.41 mV above the p1 value. k2 does not see it.
     - serious
     - The phase tracks keep away from S2, x and C1b's plates behind a vcm
       or vss shield, with 0.05 fF a phase into each. The datasheet's offset
       is the value at the ADC's sampling instant.
     - Rows phase_coupling_s2 and phase_coupling_x on the extracted integ2,
       and the excursion row at every corner on the extracted core.
   * - 27
     - The model's offset deck drives the first integrator's vout from a
       source, so it cannot see the level that C samples at the end of p2.
       The model read -0.15 mV at code 32 at tt against the transistors'
       -1.18 mV in p1.
     - serious
     - The model's block decks close the loop as the macro does, and the
       model carries the level that the ADC samples.
     - Pending as model-offset-agreement, with the agreement rows of
       step_match.
   * - 28
     - ngspice draws the kit's mismatch in device order, and the model's
       block decks build their devices in another order than the macro, so a
       model sample is not the transistors' sample of the same seed.
     - moderate
     - Every block deck instantiates the macro's devices in the macro's
       order, with a test that compares drawn parameters between decks.
     - Pending as model-sample-order.
   * - 29
     - The nonoverlap bench loads each phase with about half of what the
       macro hangs on it, and the OTA1 loop bench holds vout on an ideal
       source, where OTA2's output of about 0.35 kOhm drives E near OTA1's
       crossover.
     - moderate
     - The generator bench carries the macro's own switch gates and the
       extracted phase tracks, and OTA1's loop closes through OTA2. The
       skew it showed at ss_cold led to and2_4 and nand2_2 drivers, and the
       logic bench and the flow take the macro's load on each phase.
     - The nonoverlap rows and ota1_loop's phase margin, with the figures
       before and after in the design note.
   * - 30
     - At ss, -40 C and 1.62 V a PMOS pair for OTA2 of 20/4 or 50/8 at
       5 uA a side needs Vsg = 0.83 V, which puts the tail's drain above the
       supply.
     - serious
     - The input stage must fit vcm + Vsg + Vsd,sat(tail) within 1.57 V at
       ss_cold and its low-res crossing, shown by an operating point before
       the OTA2 review.
     - The operating points in the design note's OTA2 section, and the
       ota2_gain rows at every corner and crossing.
   * - 31
     - A first plan mended and measured the present integ2 and then replaced
       its OTA2 and split, which would redo every record. Its split rule
       also admitted B:C1a of 40:1.
     - moderate
     - OTA2 and the split are settled first with their review, and integ2 is
       drawn once. The rule is C1a >= C1b, C1a + C1b + C1c = 8 C1a and
       B = 20 C1b.
     - The order of the work, and cases 35 onwards below.
   * - 32
     - A 45-minute CI bar needs every lever at its best: the last clean run
       used 431 CPU-minutes at 70% use.
     - moderate
     - A CPU budget a bench of about 300 CPU-minutes, each lever with a
       paired run, and the wall time recorded against the 30-minute aim.
     - Pending as ci-cpu-budget.
   * - 33
     - A code change keeps 0.19% of itself after 1,400 periods, and 8
       averaged periods leave 0.13 to 0.17 of a step of noise in a reading.
     - moderate
     - The carried check runs 2,000 periods, the averaging window is set
       from the output noise, and the model device adds seeded noise.
     - Pending as trim-tester-settle.
   * - 34
     - A drawn integ1 holding the trim DAC would not match a schematic in
       which the DAC is its own instance.
     - minor
     - The DAC moves into integ1's schematic with its drawing, or stays a
       drawn cell of its own.
     - The drawing of integ1, which is not started.
   * - 44
     - Later runs: case 27's -1.18 mV is ngspice's default-tolerance error,
       and with its defaults the search kept code 63, leaving 16.7 mV, on a
       transistor part carrying its state.
     - serious
     - Figure withdrawn; settling as case 25.
     - Pending as trim-tester-settle.

Review of the second integrator's revision B
--------------------------------------------

OTA2 revision B (cascoded pfet_01v8_lvt pair of 600/1 um, NMOS second stage,
880/2 um load, Cc 4.2 pF) and the split of 84 units (C1a 3, C1b 3, C1c 18,
B 60) were reviewed on the schematic before integ2 is drawn on them, from
the specification, the plan, the design note and the netlists of OTA2,
integ2 and the capacitor banks. Every run below was made with `signoff sim`
on the schematic on 2026-12-25, or on a scratch copy of a bench deck where
noted. Scratch decks are not kept. Not run here were step_match, tr_dc,
bias_startup, the model benches and any extracted figure, because integ2 is
not yet drawn with this split, and the power bench was run at tt alone.

We found nothing that blocks drawing. These held:

- Split. C1a 3 >= C1b 3, C1a + C1b + C1c = 24 = 8 C1a and B = 60 = 20 C1b,
  so k2 = 9/1440 = 1/160 with no ratio above 20:1. The counts agree in
  lib/biquad.tcl, the generated banks (60, 18, 3 and 3 units) and the integ2
  netlist, which takes its capacitors from the banks. integ2_coeff reads k2
  0.031% above 1/160 at tt, 0.126% above at ss_cold and 0.284% below at
  ff_hot, against 1%, at 521 to 636 s of CPU a corner.
- Gain. The worst level from vout 0.5 to 1.35 V reads 85.87 dB at tt,
  82.07 dB at ss_cold, 84.11 dB at ff_hot, 82.09 dB at ss_cold_lowrc, and
  79.95 dB at ff_hot with 1.62 V (ota2_gain). A scratch run at ff_hot with
  1.62 V read the gain from the servo's input at two output levels, which
  gives 84.3 dB at 0.5 V and 80.2 dB at 1.35 V, in line with the bench.
- Stability. The phase margin of the worse phase is 63.0 degrees at ff_hot,
  79.4 at ss_cold, 74.1 at ss_cold_lowrc and 64.7 at ff_hot_lowv (ota2_loop).
  The bench's load is B (60 units), C1b with its four switches, C1a and C1c
  on x, E (225 units) and the switched C to s1, the 2 pF ADC input of the
  plan (the specification gives no ADC load) and 20 fF of wire on S2 and
  vout. The bench holds s1 and v1 on sources. A scratch copy at ff_hot with
  OTA1, D and G in place of those sources read 98.5 degrees at 4.6 MHz, and
  one with s1 left on D read 74.7 degrees, so the held s1 is the worse case.
- Headroom by the bench's own measure. stack_v is 1.504 V at ss_cold and
  1.537 V at ss_cold_lowrc, under 1.57 V, with the tail 116 and 83 mV above
  BSIM's vdsat. Case 35 shows that this margin is not the tail's own.
- Noise. The in-band estimate is 42.82 uV at tt, 37.89 uV at ss_cold and
  47.56 uV at ff_hot (noise), and 46.17, 47.33 and 46.50 uV at ss_hot_lowv,
  ff_hot_lowv and ff_hot_highrc. With C1a/Ctot held at 1/8, C1b's charge
  refers to v1 as 64 kT/C1b a sample, so its term falls as 1/sqrt(C1b). The
  old terms give 50.8/sqrt(3) = 29.3 uV at tt and 55.5/sqrt(3) = 32.0 uV at
  ff_hot, which is what the bench prints. The estimate counts 2 kT C1b of
  charge a period. By hand, the end of p1 leaves 7/8 kT C1b, the end of p2
  kT C1b, and x's reset adds kT (C1a + C1c)/64, which sums to 5.95 kT u
  against the 6 kT u counted, so the reset of x is covered.
- Power and current. The power bench reads 268.85 uW at tt (105 s of CPU)
  against 360 uW. By hand, OTA2 draws 15.5 ib, about 83 uA at tt, which is
  above the plan's 70 uA line for OTA2 and inside the power row.
- Offset. OTA2's mean and 3 sigma bound is -1.42 to 2.02 mV at ss_cold over
  10 samples (ota_offset), against 6.25 mV, so v1 carries about 16 mV at most.
- Slew. A full step gives C1b at most 20 fC a period, which moves S2 by
  about 3 mV, well inside the pair's linear range, so OTA2 does not slew.
- x reset. The tgate bench reads 28.0 ns for x (2.4 pF) and 13.4 ns for the
  split switch at ss_cold and ss_cold_lowrc, against the 30 ns budget, which
  leaves about 17 time constants in a phase.
- Start-up. The new PMOS diode branch and the cascode bias are plain mirrors
  of ib with no loop of their own, so they add no second state. The bias
  block sees the same 4/1 input diode as before.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The tail's margin is read from BSIM's vdsat, which is well under the
       knee in moderate inversion. A scratch copy of ota2_gain at
       ss_cold_lowrc swept vcm. The tail carries 10.05 uA at vcm 0.70 V
       (Vsd 0.29 V) and 9.55 uA at 0.90 V, which is 1.6% under its
       saturation line, and its output conductance is 6.95 uS against
       2.16 uS. At ss_cold the figures are 1.0% and 2.99 against 1.36 uS,
       and at tt the tail is saturated. Read from the current, the tail's
       Vsd,sat is 0.17 to 0.20 V there, so vcm + Vsg + Vsd,sat is about 1.64
       to 1.67 V, above 1.57 V. A supply drop of 60 mV (or the same rise of
       vcm) costs the tail a further 7% of its current, and 100 mV costs
       18%. Gain (82.1 dB) and margin (74.1 degrees) still hold, because the
       loss is gradual. A 640/2 tail on its own 320/2 diode changed this
       little (1.1% under, 2.1 times), so no resizing of the tail clears it,
       and the shortfall lies in the pair's Vsg at 0.9 V and 1.62 V.
     - moderate
     - ota2_gain prints the tail's current at vcm 0.85 and 0.90 V beside
       its vdsat, and the design note states the headroom from the current
       and records the rule as unmet at ss_cold_lowrc. The drawn macro holds
       the supply drop from the pin to OTA2 under 10 mV (about 70 Ohm of
       rail at 140 uA). To meet the rule the pair would need about 70 mV
       less Vsg, some 16 times its width at 60 mV a decade, so a design that
       meets it needs a lower input common mode for OTA2 or the NMOS pair
       that the plan kept as an option, each a change with its own review.
     - ota2_gain at ss_cold and ss_cold_lowrc, and the supply drop on the
       extracted macro.
   * - 36
     - The area comparison counts capacitor units only, and the design note
       says that the plain designs would carry the same OTAs. OTA2's gate
       and Cc area grew from 2,440 to 6,756 um2, which is 35 unit sites of
       121.6 um2 before diffusion, spacing and wells, against 48 sites for
       the larger split. A plain second integrator refers OTA2's noise to v1
       with a gain of about 1, not 8, and C1's charge as 2 kT/u, not
       43 kT/u, so it needs no such pair.
     - moderate
     - The area report gives integ2 drawn whole (array, OTA2 and switches)
       and sets it against a plain second integrator whose OTA2 is sized for
       its own noise, and the sentence on the same OTAs is withdrawn.
     - The Area section of the design note and the datasheet's area figure,
       after drawing.
   * - 37
     - Two statements of the design note do not hold. The new loop is not
       at least as fast at every corner, since it reads 2.07 MHz at ss_cold
       against the 2.09 MHz that the note gives for the old design. With
       C1b of 2 units the terms at ff_hot give 52.7 uV, not 50.6 uV (the conclusion stands).
     - minor
     - Both statements are corrected. integ2_coeff at ss_cold shows that
       the settling holds.
     - The design note.

Review of the compensated split
-------------------------------

The split with B of 59 units (C1a 3, C1b 3, C1c 18, B 59, OTA2 revision B)
was reviewed from the specification, the plan, the design note, the
failures note, the phases of the integ2 netlist and its extraction, before
anything is built on it. The extraction was made from `make layout` with
`signoff extract signoff/integ2.toml`, and the drawing before the change was
extracted the same way from a scratch copy for comparison. Runs were made
with `signoff sim` on 2026-12-25: ota2_loop at ff_hot on the schematic, and
integ2_coeff with --schematic at tt and ff_hot with B of 59 and, from the
scratch copy, with B of 60. The extracted integ2_coeff figures below come
from the whole run of the block's configuration on this change (tt,
ss_cold, ff_hot), which we read and did not repeat. Hand calculations use
the extracted capacitances and the kit's unit of 99.97 fF at tt, 114.5 fF
with high capacitance and 86.6 fF with low. ota2_gain, noise, step_match,
tr_dc and the model benches were not run.

We found one case that blocks the change as it stands (case 38). These held:

- Charge sharing. In p1 and p1e, ab steps by v1 - vcm while x and bt are
  joined and bb is held at vcm, so every capacitance from x or bt to a node
  that stands still over the period (vss, vcm, vdd, vout and the phases)
  adds to C1c exactly. In p2 bt returns to vcm through its own switch, so
  its charge to the substrate goes to vcm and never reaches S2. ab is driven
  in both phases, so its 31 fF to other nets loads only v1. bb is at vcm in
  p1 and at S2 in p2, so its 36 fF to vss and vcm moves charge only by S2's
  departure from vcm, which is an offset term and not part of k2. The
  couplings from x and ab into bb act as C1b, and those from S2 to x, bt
  and ab cancel over a period for a steady v1. Counting every extracted
  capacitance this way gives k2 1.68% under the counts' ratio at tt with B
  of 60, against 1.55% to 1.67% from the runs (1.643% extracted, against
  0.092% low on the schematic in the biquad's configuration or 0.031% high
  in the design note). The substrate alone (35.8 fF, 0.358 unit) takes
  1.41% off k2. Wiring from x and bt to vcm, vout and vdd beyond the units'
  own terms (22.3 fF) takes 0.85% more, and x to bb (1.43 fF) with ab to x
  and bb gives back 0.58%, so the whole acts as about 0.41 unit of C1c. One
  unit off B (1.69%) answers all of it, although the change's comment
  names only the substrate (case 41).
- Corners. The extraction holds the same wiring at every corner while the
  unit follows the capacitance corner, so the wiring alone takes 1.68% off
  k2 at tt, 1.48% with high and 1.92% with low capacitance, a spread of
  0.44%. The extracted runs with B of 60 read 1.643%, 1.570% and 1.878% low
  at tt, ss_cold and ff_hot, a spread of 0.31%, so other corner terms offset
  part of it, and we did not separate them. Scaling those runs by 60/59
  predicts 0.024% high at tt, 0.099% high at ss_cold and 0.216% low at
  ff_hot. The run read 0.027% high at tt (k2 = 0.0062517), 0.099% high at
  ss_cold (0.0062562) and 0.211% low at ff_hot (0.0062368) against 1/160.
  The compensation keeps the spread of 0.31% and adds none, and the
  schematic runs scale by 1.0170 from B of 60 to 59 at both corners.
- Ratio. B/C1b is 19.67, inside the specification's 20:1.
- Noise. B does not enter C1b's sampled charge referred to v1, nor OTA2's
  gain of 8 to v1, so the noise estimate does not move beyond the small
  change of k2 (case 42).
- OTA2 loop. ota2_loop at ff_hot reads 63.10 degrees and 6.32 MHz with B of
  59 (schematic), against 63.0 degrees and 6.33 MHz with B of 60. The
  ota2_gain deck carries B of 59 like the loop deck, and it was not run.
- Spare dummy. The extracted netlist holds 43 dummy units with both plates
  on vss, against 42 before. Against the drawing before the change, only
  three capacitances move by more than 0.005 fF: S2 to vout by -5.66 fF (one
  unit's own term), vout to vss by -1.89 fF and S2 to vss by -0.89 fF.
  Nothing on x, bt, ab or bb moves, and the largest phase couplings stay
  0.0276 fF into S2 (p2e) and 0.0331 fF into x (p2b). make layout reports no
  Magic DRC error, and the run's LVS and DRC passed. The empty corner of the
  12 x 7 ring moves B's centroid by about 1.2 um, which is negligible
  against any gradient of the plates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The post of integ2_coeff now compares k2 with a fixed 1/160 and
       calls it the specification's k2. The specification gives roughly
       1/159, and its binding row (and the biquad's locked row) holds the
       extracted coefficient within 1.0% of its capacitor-ratio value. The
       counts' ratio with B of 59 is 9/(24 x 59) = 1/157.33, and against it
       the extracted k2 reads 1.64% low at tt, 1.57% at ss_cold and 1.87%
       at ff_hot. The parasitic is unchanged, so the miss is the same as
       before, and the change meets the row only by moving its reference.
       That eases the gate, and the run now reports that nothing fails
       under the pending row and asks for its removal.
     - serious
     - The post compares with the coefficient of the counts again, and both
       coefficient rows stay pending with their reason. The row is met only
       by taking metal off x and bt (0.04% per fF, so at least 17 fF of the
       58 fF outside the plates, more for margin over the corners) or by a
       larger sharing node, and B is then set again from what is left. Until
       then B of 59 serves only the filter's response.
     - integ2_coeff read against biquad::coefficients of the counts, in
       coefficient_extracted and the biquad's coefficient row.
   * - 39
     - The schematic of integ2 now reads k2 1.60% above 1/160 at tt and
       2.19% above at ff_hot (integ2_coeff with --schematic in the biquad's
       configuration), beyond the 1% that the row allows, because the
       0.41 unit of wiring that B of 59 answers exists only in the drawing.
       Every schematic figure of integ2 and every --schematic run of the
       biquad now describes a k2 that the macro does not have, and f0 moves
       about 0.85% with it. The same runs with B of 60 read 0.092% low and
       0.483% high, not the 0.031% high and 0.284% low that the design note
       gives for the schematic, and the note does not say which
       configuration made its figures.
     - moderate
     - The design note states that the schematic of integ2 carries k2 1.7%
       high by design, which figures come from it, and the configuration of
       each schematic k2. Otherwise the schematic of integ2 carries the
       extracted wiring of x and bt as an estimated load, so that both
       views share one k2.
     - integ2_coeff with --schematic at every corner, recorded in the
       design note.
   * - 40
     - The departure from B = 20 C1b is stated only in a comment of
       lib/biquad.tcl. The design note still gives k2 = 3 x 3 / (24 x 60),
       "exactly 20:1", B = 20 C1b, B of 60 in the layout section and
       3 + 3 + 18 + 60 units with 42 dummies in the area table. B/C1b of
       19.67 is inside the specification's limit, so the departure is sound
       for the ratio.
     - moderate
     - The design note gives the counts, k2 with the wiring term, its
       reason and its size (one unit of B is 1.69% of k2), and the layout
       section and area table give B of 59 with 43 dummies.
     - The design note.
   * - 41
     - lib/biquad.tcl calls its 0.39 unit the substrate capacitance of x and
       bt. The substrate is 0.358 unit at tt, and the term is the whole
       wiring of the sharing node less the couplings that raise k2 (0.41
       unit at tt). Because the wiring does not follow the capacitance
       corner, the substrate part alone is 0.31 unit with high and 0.41
       unit with low capacitance.
     - minor
     - The comment names the wiring of x and bt, the extracted run and the
       corner that the value comes from.
     - The extracted netlist of integ2 and integ2_coeff at tt.
   * - 42
     - biquad::coefficients of the counts now gives 1/157.33. The noise post
       still uses it, so its sampled terms read 0.2% low (36.93 against
       37.01 uV at 85 C, from lib/noise.tcl called by hand).
       tests/biquad.test holds only the old split, and nothing tests
       biquad::design.
     - minor
     - The noise post takes biquad::design, and a test holds
       biquad::design of the committed counts within 0.1% of 1/160.
     - tests/biquad.test and the noise bench.
   * - 43
     - The compensation rests on one integer unit of B (1.69% of k2) set
       against the wiring of one drawing. A redrawing of x or bt moves k2
       by 0.04% per fF, and nothing compares the wiring of the extracted
       sharing node with the value in lib/biquad.tcl. The later 100 Hz
       variant cannot reuse the count, because the wiring does not scale
       with the units.
     - minor
     - The coupling bench prints the wiring of x and bt in units beside the
       value in lib/biquad.tcl, and a difference of more than 0.05 unit
       fails.
     - The coupling bench on the extracted integ2.

Review of the pulsed line in the block benches
----------------------------------------------

The pulsed line in the block benches, the side-by-side configurations in
`make test` and the segmented tr_sweep were reviewed from the specification,
the plan and its review, the design note's sections on the clock generator,
the benches and the simulation cost, and the diff of the change, before CI
was run on it. The first cut drove the three far taps themselves with
pulses timed from cell 3 alone. The review ran the new tests and the two
netlist scripts on a copy of rtl/ with the planted short line, and no
ngspice. The figures it used are those of the design note (Block benches on
a pulsed line) and of signoff's time-outs, read from the installed command.

These held:

- The pulse arithmetic. The delay is the 50% time less half the ramp, the
  width ends the ramp at the falling 50% time, and 10 to 90% of a linear
  ramp is 0.8 of it.
- The time-outs and the edges. Every changed deck's clock rises at 1 ns, so
  the measured edges lie inside the timing run even at ss_cold.
- The margins of the phases. The first cut's timing error of about 2.7% of
  the gap still left 6.71 ns of gap and 4.11 ns of lead at ff_hot, and no
  pulses overlapped.
- A failed measure voids the run, through the deck's error line or the
  model bench's log check.
- The decks' own vectors land in the constants plot as before, and
  alterparam with reset keeps the tap values through the decks' later
  resets.
- The coefficients move by 0.02% at most, far inside a tenth of their 1%
  rows.
- Both planted faults that rebuild the netlists still build, and the
  damping fault is still caught by integ1_e.
- The status handling of `make test`, with a configuration that errors.
- The crossings target still builds and runs the pulsed benches at each
  crossing's own corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - tr_sweep was still one run of 1,047 whole periods, 131 minutes at
       7.5 s a period with every core busy, against its own 90-minute
       time-out. The rest of CI came to about 620 to 650 CPU-minutes, so
       step_match's 538 periods (about 72 minutes a corner) become the
       critical path.
     - serious
     - tr_sweep runs its common period as four concurrent segments after
       one shooting step, each over the first 125 periods of its quarter.
       step_match rests after one shooting step in place of two, 496
       periods in all, and its 3 x 496 periods stay the next lever, in
       signoff/pending.
     - The clean-clone CI's wall time, in the design note.
   * - 46
     - The offsets deck read the first integrator's step 0.60 uV a period
       more negative with the first cut, about 95 uV at vout, more than a
       tenth of offset_trimmed's margin (78 uV).
     - moderate
     - Each tap is now the output of its own cell with the next cell as
       its load, fed by pulses at line12 and line30 through 1 kOhm, and the
       line30 pulse is timed from the measured line13. Six-step runs of the
       deck at reltol 1e-5 read -0.05 uV a period on the whole line and
       -0.06 uV on the pulsed line. At 1e-4 the whole line itself reads
       -0.52 uV, so the tolerance, and not the line, sets the difference.
     - The paired runs in the design note.
   * - 47
     - trim_step's xclk came first in the top level, so dropping 232
       transistors changed every later device's mismatch draw, and each of
       the five samples of trim_headroom_untrimmed became another die. A
       sample's pulses also carry cell 3's mismatch times 9 and 17 cells,
       where the line averages its cells.
     - moderate
     - The top level and the block decks place the generator last. The
       pulses are still timed from cell 3 alone, and we did not measure
       the scatter that its mismatch gives the later taps.
     - The design note. The scatter is not covered.
   * - 48
     - With the planted short line the generated netlist did not change,
       and the control script still placed line31 at 29 cells, so a wrong
       line length could not reach the block benches.
     - moderate
     - The script follows the line from clk and types out the control
       script with the counts it finds. A line a cell short moves the
       pulses.
     - tests/nonoverlap_taps.test, taps-8 and bad-3.
   * - 49
     - trim_step is a whole-biquad bench, and its rows are judged with most
       of the generator's line replaced by pulses. The specification asks
       for the whole circuit, with whatever logic acts during the run.
     - serious
     - None. trim_step's rows judge the trim's step and reach at the
       output, which the line's timing does not set, and the whole circuit
       is shown by tr_dc, tr_sweep and step_match, which keep the whole
       line. Every tap is now a kit cell's output, and the paired run at tt
       moves the step by 0.25% and the offsets by 0.09 mV at most.
     - The paired trim_step run in the design note.
   * - 50
     - The first cut's timing run simulated 2.2 us, which made each
       3.46-period offsets run 64% dearer.
     - minor
     - The timing runs measure the first period, 0.53 and 0.55 us.
     - The control script.
   * - 51
     - Two signoff runs side by side each use all eight cores, so the
       integ2 configuration slows the biquad's longest runs, and the new
       files were not yet committed.
     - minor
     - The configurations beside the last take two cores, and the files
       are committed and checked by check-generated.
     - The Makefile and `make check-generated`.

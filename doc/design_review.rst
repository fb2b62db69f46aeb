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

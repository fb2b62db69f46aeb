mulberry-lowpass datasheet
==========================

mulberry-lowpass is a SKY130 hard macro that band-limits a pressure-sensor
channel ahead of its ADC. It is a single-ended second-order switched-capacitor
Butterworth low-pass with K = 1, Q = 1/sqrt2 and f0 = 1.00 kHz, clocked at
1 MHz, with a 6-bit output-offset trim that is set once in production. It is
a Fleischer-Laker biquad with E-type damping. Its second integrator uses
charge distribution with partial charge transfer ("Capacitance Reduction
Technique for Switched-Capacitor Circuits Based on Charge Distribution and
Partial Charge Transfer", Sections 3.1 and 3.2), which gives its 1/160
coefficient with no capacitor ratio above 20:1.

Block diagram
-------------

::

G (1u)                     PCT: C1a 3u, C1b 3u, C1c 18u vin --1k--> --||--
S1 -[OTA1]- v1 --> C1a -x- C1b --> S2 -[OTA2]-+- vout --> ADC (2 pF) D
(159u) v1..S1          C1c: x..vcm     B (59u)     | vout --C (1u)--> S1
| vout --E (225u, unswitched)--> S1 <---------------------------+ trim[5:0]
--> trim_dac --> OTA1 first-stage load (trima, trimb) clk --> nonoverlap
(sky130_fd_sc_hd) --> p1 p1e p2 p2e and complements bias (beta multiplier,
start-up) --> OTA1, OTA2, trim_dac

The capacitors are cap_mim_m3_1 units of 6.92 x 6.92 um (0.100 pF), 469 in
all. B has 59 units rather than 20 C1b, because the drawn array adds about
0.41 unit of wiring capacitance to the charge-sharing node, so that the
drawn coefficient comes to 1/160. The first integrator, the bias, the trim
DAC and the clock generator are hand-written SPICE on the kit's devices and
cells. The second integrator (its OTA, its eight switches and its 83
capacitor units in an array with dummies) is drawn in Magic and extracted.

.. image:: plots/integ2_layout.png
   :alt: Layout of the second integrator, metal and MIM layers

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 40 36

   * - Pin
     - Direction
     - Level
     - Load or drive
   * - vin
     - input
     - vcm +- 0.4 V
     - G (0.1 pF) sampled in p1; characterised through 1 kOhm with 1 ns edges
   * - vout
     - output
     - vcm +- 0.4 V, valid during p1 and sampled by the ADC at its end
     - drives the ADC's 2 pF; OTA2 is stable with it at every corner
   * - vcm
     - input
     - 0.9 V common-mode reference
     - switched plates of G, C, C1a, C1c and the OTAs' references;
       characterised through 100 Ohm
   * - clk
     - input
     - CMOS, 0 to vdd, 1 MHz, 50% duty
     - one kit cell input; characterised through 1 kOhm with 1 ns edges
   * - trim0 to trim5
     - input
     - static CMOS, trim0 is the LSB
     - one inverter gate each; code 32 is the untrimmed code, and a higher
       code moves vout down
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - the whole macro, power in the table of figures (row power)
   * - vss
     - supply
     - 0 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 1 MHz from the chip, with the phases made inside the macro
   * - Common mode vcm
     - 0.9 V from the chip
   * - Input swing
     - vcm +- 0.4 V

Normal operation
----------------

The clock generator makes two non-overlapping phases with early copies. In
p1, G samples vin and the split capacitor shares v1, and in p2 both
integrators take their charge. vout is valid during p1, when the ADC samples
it. The output follows vin with unit gain at DC and the response of a
second-order Butterworth low-pass with its -3 dB point at 1.00 kHz.

The output offset is vout less vcm with vin at vcm, taken at the ADC's
sampling instant, the end of p1. Every offset in this datasheet is that
level unless it says otherwise. Within a period vout moves by less than
0.1 mV at rest (row output_excursion), so the whole-period average that a
tester reads lies within 0.1 mV of the sampled level.

The output offset is trimmed once at 27 C by the production procedure in
trim/trim.tcl. It holds vin at vcm, averages vout over whole clock periods
after settling, and binary-searches the six-bit code from its top bit,
keeping the code with the smallest offset. With its defaults (40 settling
periods and 8 averaged) the search fails on a part that carries its state
from code to code, as a part on a tester does, because 40 periods are a small
part of the output's settling. The part must be at rest at code 32, with vin
at vcm, before the first call. The code is then held on the trim pins over
the whole temperature range. A higher code moves vout down by
about 0.53 mV a code at tt, and the codes reach 16.5 and 16.8 mV below and
above the untrimmed output (trim_step at tt, clean-clone CI run of
2026-12-25, commit 376544a).

The trim record in doc/trim_record.rst gives the search on three mismatch
samples at tt. It was made on the earlier drawing of the second integrator,
before its phase tracks were shielded, when the whole-period average that
the procedure takes read 0.39 to 0.46 mV above the level in p1. It has not
been run again on the present drawing, whose average lies within
0.014 mV of the sampled level at every corner (output_excursion,
clean-clone CI run of 2026-12-25, commit 376544a).

Figures
-------

Every row of the specification and of the project follows, with its limit,
its value at each sign-off corner and its source. The corners are tt (1.8 V,
27 C), ss_cold (slow, 1.62 V, -40 C, resistors and capacitors high) and
ff_hot (fast, 1.98 V, 85 C, resistors and capacitors low). Rows with samples
give the range over the fixed-seed mismatch samples. The second integrator
is drawn, so every bench that holds it simulates its extracted netlist
(capacitance only), and the source column says so. The model rows come from
the real-number model, whose parameters come from block benches at the same
corner, temperature and sample.

The offset rows read these levels. The model's rows (offset_untrimmed,
offset_trimmed, offset_held and trim_headroom) give the model's output in
p1, which is the sampled level. trim_step reads the transistors' vout in
p1, about 50 ns before its end. output_excursion is the whole-period average
less the sampled level. ota1_offset_sigma and ota2_offset are input-referred
offsets of the OTAs alone.

.. include:: datasheet_figures.rst

The table comes from the clean-clone CI run of 2026-12-26 (commit 7b826c0),
in which tr_dc at ss_cold passed its time-out, so the table gives no
transistor DC gain. On the same deck the run of 2026-12-25 (commit 376544a)
read -0.0006, +0.0003 and +0.0010 dB at tt, ss_cold and ff_hot, and the run
of 2026-12-26 read the same at tt and ff_hot.

trim_step runs at ngspice's default tolerance, at which its absolute offsets
are not settled, while its step and reach are, so this datasheet quotes only
its step and reach. The model's trim reach does not yet follow the
transistors closely. Without mismatch at tt, vout at code 63 lies 16.8 mV
below its level at code 32 on the transistors (trim_step, schematic with
integ2 extracted, clean-clone CI run of 2026-12-25, commit 376544a) and 14.9
mV below it on the model in the last run of `make model-offset-codes`
(2026-12-24), which was made with the OTA2 and the split before revision B
and has not been run again. The offset rows keep a wide margin, and the gap
stands as an open item of the design note (Model, Model offset against the
transistors).

OTA2's gain holds 70 dB over the output swing at every corner and at ff_hot
with the supply at 1.62 V (ota2_dc_gain_low_supply), and the in-band noise
meets the 50 uV stretch at every corner (noise), both with OTA2 revision B
and the split of 83 units. OTA2's input stage fits within the supply at the
slow, cold corners by BSIM's saturation voltage but not by the tail's own
current, which loses 2.4% over the last 50 mV of its drain voltage at
ss_cold_lowrc. No row fails on it, and it stands as an open item of the
design note.

Main curves
-----------

.. image:: plots/response.png
   :alt: Magnitude response of the model at each corner, transistor points at tt

.. image:: plots/step.png
   :alt: Step response of the transistors against the model at tt

.. image:: plots/offset.png
   :alt: Output offset of every mismatch sample before and after trim

.. image:: plots/noise.png
   :alt: In-band output noise estimate by source at each corner

Each plot is made by `make plots` from the folders of a whole signoff run.

Area
----

The capacitors of the whole biquad, counted in unit sites of 121.6 um2 with
no dummies, take 57,016 um2 (469 units). A plain E-type Fleischer-Laker
design of the same response needs 547 units (66,499 um2) and a plain F-type
one 322 to 341 units (39,145 to 41,455 um2). The partial charge transfer
saves 14% of capacitor area against the plain E-type design and needs 38 to
46% more than the plain F-type one. The drawn second integrator is 655.5 x
217.8 um (142,795 um2), of which OTA2 takes 491.6 x 52.5 um, against
667.2 x 277.8 um (185,316 um2) for a plain integrator of the same
coefficient placed by the same script with the same OTA2 (`make layout` and
`make layout-plain`, drawn layout, 2026-12-25, as recorded in the design
note's Area section).

Noise cost of the charge sharing
--------------------------------

The in-band noise is an estimate from .noise with the sampled kT/C terms
added, because ngspice has no periodic noise analysis. Two of its terms come
through the charge sharing. C1a is one eighth of the split, so OTA2's input
noise reaches v1 with a gain of 8, and the charge that C1b samples twice a
period goes into B. At tt these terms are 21.8 uV (OTA2) and 29.3 uV (C1b)
of the 42.8 uV in band (noise at tt, clean-clone CI run of 2026-12-25,
commit 376544a). OTA2 revision B's LVT PMOS pair and C1b of three units were
chosen for these two terms, and the 50 uV stretch is met at every corner
(47.6 uV at worst, at ff_hot).

Departures
----------

The trim DAC sits across the first-stage load of OTA1, not OTA2. At DC the
first integrator's charge balance sets vout = (G/C) vin + (1 + G/C) Vos1 +
Qinj1/C, and OTA2's offset moves only v1, so a DAC on OTA2 could not trim the
output.

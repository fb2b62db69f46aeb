# mulberry-lowpass

mulberry-lowpass is a SKY130 hard macro for a pressure-sensor chip. It is a
second-order switched-capacitor Butterworth low-pass (K = 1, Q = 1/sqrt2,
f0 = 1.00 kHz at fs = 1 MHz) that band-limits the channel ahead of its ADC,
with a 6-bit output-offset trim. It is a Fleischer-Laker biquad with E-type
damping, and its second integrator uses charge distribution with partial
charge transfer, after "Capacitance Reduction Technique for Switched-Capacitor
Circuits Based on Charge Distribution and Partial Charge Transfer" (Sections
3.1 and 3.2). That gives the second integrator its 1/160 coefficient with no
ratio above 20:1. Supply is 1.62 to 1.98 V and temperature -40 to 85 C.

```
            G (1u)                         PCT: C1a 3u, C1b 3u, C1c 18u
 vin ──1k──▶──┤├── S1 ─[OTA1]─ v1 ──▶ C1a ─x─ C1b ─▶ S2 ─[OTA2]─┬─ vout ──▶ ADC (2 pF)
              D (159u) v1..S1          C1c: x..vcm     B (59u)   │
   vout ──C (1u)──▶ S1                                           │
   vout ──E (225u, unswitched)──▶ S1 ◀───────────────────────────┘
   trim[5:0] ─▶ trim_dac ─▶ OTA1 first-stage load (trima, trimb)
   clk ─▶ nonoverlap (sky130_fd_sc_hd) ─▶ p1 p1e p2 p2e and complements
   bias (beta multiplier, start-up) ─▶ OTA1, OTA2, trim_dac
```

Every block is a hand-written SPICE subcircuit on the kit's devices, except
the clock generator and the capacitor banks, whose netlists are typed out by
scripts from their sources. The unit capacitor is a 6.92 x 6.92 um
cap_mim_m3_1 (0.100 pF), and the filter holds 469 of them.

## Results

Every figure below comes from the last whole `.ci/run` on a clean clone
(2026-12-26, commit 7b826c0, 8 cores at 2.0 GHz, 115 minutes of wall time),
which wrote them to build/signoff/mulberry/spec/values.csv and
build/signoff/integ2/spec. That run ended in ERROR, because tr_dc at ss_cold
passed its 20-minute time-out with every core busy. The transistor DC gain
at ss_cold therefore comes from the run of 2026-12-25 (commit 376544a) on the
same deck, whose tt and ff_hot figures this run repeats exactly. The
time-outs were raised after it, step_match now runs its block benches beside
its transistor step, the generator's rows start earlier, and integ1_coeff
takes 9 steps a run in place of 12. None of this moves a circuit or a limit,
and no whole CI has been run on it.
The second integrator is drawn, so every bench that includes it (integ2_coeff, step_match, the
model's block benches and the whole-circuit benches) simulates its extracted
netlist, capacitance only. signoff's table calls those figures "on the
schematic", but the run folders hold integ2's extracted netlist. Every other
block is simulated from its schematic, with estimated wire loads and the
clock generator's kit cells as extracted from the kit's layout. The logic
rows come from the generator's gate-level RTL in Icarus, and the flow rows
from its routed layout. The model rows come from the real-number
SystemVerilog model (model/), whose coefficients, leaks, offsets and trim
step come from block benches that the model bench runs at each corner and
mismatch sample, the offsets at -40, 27 and 85 C. The offsets are taken at
the ADC's sampling instant, the end of p1, except where a row says
otherwise. The datasheet (doc/datasheet.rst) gives every row at every
corner.

| Figure | Bench | tt | Worst corner | Limit |
|---|---|---|---|---|
| -3 dB frequency, transistors | tr_sweep | 1000.28 Hz | tt only | 980 to 1020 Hz |
| -3 dB frequency, model, 10 samples a corner | model | 998.42 to 1001.46 Hz | 998.02 Hz, ss_cold | 980 to 1020 Hz |
| DC gain, model | model | -0.006 to +0.012 dB | +0.012 dB, tt | -0.1 to 0.1 dB |
| Attenuation at 10 kHz, model | model | 39.98 dB at least | 39.98 dB, tt and ss_cold | 38 dB at least |
| Transistor step against the model, 400 periods | step_match | 0.195% | 0.478%, ff_hot | 1% at most |
| Trim headroom over the untrimmed offset, model | model | 13.23 mV at least | 12.61 mV, ss_cold | 0 mV at least |
| Output offset before trim, model, 27 C | model | -1.39 to +1.20 mV | -1.42 mV, ss_cold | reported |
| Output offset after trim at 27 C, model, each code read from rest; the search fails on a part that carries its state (pending) | model | 0.214 mV at most | 0.242 mV, ff_hot | 1.0 mV at most (0.5 stretch, met) |
| Output offset with the code held, -40 to 85 C, model | model | 0.386 mV at most | 0.754 mV, ff_hot | 3.0 mV at most |
| Whole-period average less the sampled output, at rest | excursion | -0.010 mV | -0.014 mV, ff_hot | 0.1 mV at most in magnitude |
| DC gain, transistors | tr_dc | -0.0006 dB | +0.0010 dB, ff_hot | -0.1 to 0.1 dB |
| Power, whole macro | power | 269.3 uW | tt only | 360 uW at most |
| PCT coefficient k2 against its capacitor-ratio value, extracted | integ2_coeff | 1.66% low | 1.86%, ff_hot | 1.0% at most, unmet |
| Largest phase coupling into S2 and into x, extracted | coupling | 0.0276 and 0.0331 fF | same at every corner | 0.05 fF at most |
| First integrator's g, c and e against G/D, C/D and E/D | integ1_coeff | +0.016, +0.045 and -0.030% | -0.065% (g, ss_cold) | 1.0% at most each |
| vout drift over the 50 periods before the step | step_match | 0.0022% | 0.0132%, ff_hot | 0.1% at most |
| OTA1 phase margin, worse phase, loop through OTA2 | ota1_loop | 68.6 deg | 63.8 deg, ff_hot | 55 deg at least |
| OTA2 phase margin, worse phase, switched load | ota2_loop | 72.6 deg | 63.1 deg, ff_hot | 55 deg at least |
| OTA1 DC gain at mid swing | ota1_gain | 82.5 dB | 81.4 dB, ff_hot | 60 dB at least |
| OTA2 DC gain, worst of vout 0.5 to 1.35 V | ota2_gain | 85.9 dB | 82.1 dB, ss_cold | 70 dB at least |
| OTA2 DC gain at ff_hot with the supply at 1.62 V | ota2_gain | | 80.0 dB | 70 dB at least |
| OTA1 offset sigma, 10 samples, DAC at code 32 | ota_offset | 0.465 mV | 0.521 mV, ss_cold | 0.7 mV at most |
| OTA2 offset, mean and 3 sigma, 10 samples | ota_offset | -1.44 to 1.96 mV | 2.02 mV, ss_cold | 6.25 mV at most |
| Bias current after a 1, 10 or 100 us ramp, against the forced state | bias_startup | 0.99999 | 0.99998, ss_cold | 0.95 to 1.05 |
| Trim step at vout | trim_step | 0.53 mV | 0.66 mV, ff_hot | 1.0 mV at most |
| Trim reach below and above code 32 | trim_step | 16.6 and 16.7 mV | 11.1 and 13.2 mV, ss_cold | 8 mV at least |
| Trim headroom over the untrimmed offset, 5 samples | trim_step | 14.66 mV at worst | tt only | 0 mV at least |
| Worst switch settling constant (Ron C) | tgate | 8.6 ns | 28.0 ns, ss_cold | 30 ns at most |
| Clock non-overlap and early lead | nonoverlap | 9.45 and 5.56 ns | 6.90 and 4.18 ns, ff_hot | 5 and 3 ns at least |
| Shorter phase width and complement skew | nonoverlap | 489.6 and 0.071 ns | 481.4 and 0.144 ns, ss_cold | 480 ns at least, 0.3 ns at most |
| Logic bench failures and unknown outputs, slow and fast SDF | logic | 0 and 0 | | 0 |
| Clock generator after the stock OpenROAD flow: violations, and gap and lead slack with a 5% derate | flow | 0, 5.551 ns slow and 0.157 ns fast | | 0, and 0 ns at least |
| In-band output noise, an estimate from .noise | noise | 42.8 uV | 47.6 uV, ff_hot | 50 uV stretch, met |

The trim search on the transistor biquad (`make trim-record`, three
mismatch samples at tt, outside CI, 2026-12-24, each call started from its
own code's rest state) kept codes 33, 31 and 34 and
left +0.178, +0.038 and -0.035 mV as whole-period averages
(doc/trim_record.rst). It ran on the OTA2 and the drawing before revision B
and has not been run again. The model's offset does not yet follow the
transistors' closely, which stands in signoff/pending and is set out in the
design note.

The crossings of the supply, temperature and process ranges beyond the three
corners are in the design note (`make crossings`, 2026-12-24, with the OTA2
before revision B). OTA2 revision B's rows were run at every crossing
(schematic, 2026-12-25) and hold, and the other rows were not run again.

## Layout of the second integrator

The second integrator is drawn in Magic by layout/integ2.tcl from the kit's
device generators: a 14 x 9 array of cap_mim_m3_1 units with C1a, C1b and
C1c in the inner block, B around it and a ring of dummies, with OTA2 and the
switches below it. The script takes the unit counts from lib/biquad.tcl.
`make layout` writes build/layout/integ2.gds, and signoff/integ2.toml checks
it (zero DRC errors in KLayout and Magic, an LVS match in netgen) and runs
its coefficient on the extracted netlist. B has 59 units rather than 60,
because the drawn array puts about 0.41 unit of wiring capacitance on the
charge-sharing node (see the design note). That centres the response, but
the extracted coefficient still reads 1.6 to 1.9% below its
capacitor-ratio value against 1%, which stands in signoff/pending.

![Second integrator layout, metal and MIM layers](doc/plots/integ2_layout.png)

The picture is generated by `make layout-picture` (scripts/layout_png.py,
KLayout in batch) from the GDS of `make layout`.

## Set-up

The project needs ngspice 45, tclsh 8.6 with tcltest, GNU make, Magic 8.3,
the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`. The
clock generator's build and logic bench also need Icarus Verilog 13, Yosys
and the standalone OpenSTA (`sta`), and its flow needs OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`. The model runs in Icarus. The
layout picture needs the klayout Python module under `PYTHON_EXE`, and the
plots need gnuplot (`make plot-tools` installs Debian's gnuplot-nox). Only a run whose
last line is `SIGNOFF PASS` is signed off. While items stand in
signoff/pending, `signoff run` ends with `SIGNOFF OPEN`.

Build the generated netlists and run the typical-corner transistor response,
the main job of the macro:

    make typical

It simulates one shooting step of 41 clock periods of the whole biquad and
then four segments of 130 periods at once, on four cores. With segments twice
as long it took 35 minutes of wall time (about 7,500 s of CPU) in a run of
2026-12-26 on a machine busy with other simulations.

Run the tests, the Tcl tests and `signoff run` on every configuration in
signoff/ (this is what CI runs):

    make test

A test known to fail is listed in tests/misses with its reason. tests/run.tcl
reports it as a listed miss, and fails when a listed test passes or does not
exist.

Records too long for CI are make targets, run by hand, whose results are in
the design note or in their own generated file:

| Target | What it runs | Result |
|---|---|---|
| `make trim-record` | the trim search on the transistor biquad, three mismatch samples at tt (about 17 minutes on three cores) | doc/trim_record.rst |
| `make model-offset-codes` | the model's output offset at all 64 codes at each corner and at -40, 27 and 85 C | design note, Model |
| `make model-spectrum` | the model's long output spectrum with OTA2's gain over the swing | design note, Model |
| `make crossings` | each block's shortest bench at the crossings of the ranges | design note, Crossings |
| `make flow`, `make flow-short` | the clock generator through the stock OpenROAD flow, and a line three cells short that must give negative slack | design note, Clock generator flow |
| `make plots RUN=...`, `make datasheet` | the datasheet's curves and its table of figures from the folders of a whole signoff run | doc/plots, doc/datasheet_figures.rst |

## Departures from the specification

- The trim DAC sits across the first-stage load of OTA1, not OTA2. At DC the
  first integrator's charge balance sets vout = (G/C) vin + (1 + G/C) Vos1 +
  Qinj1/C, and OTA2's offset moves only v1, so a DAC on OTA2 could not trim
  the output. One DAC step moves vout by twice its input-referred size.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; capbanks.spice and nonoverlap.spice are generated |
| rtl/ | structural SystemVerilog of the clock generator |
| benches/ | ngspice decks, their Tcl post-processing in benches/post/, the model and step_match benches with their block decks in benches/model/, and the generator's SystemVerilog testbenches in benches/logic/ |
| lib/ | Tcl measurement code: sine fit, -3 dB interpolation, fits, noise terms, the model's runs, response and spectrum |
| layout/ | the Magic script that draws the second integrator |
| scripts/ | netlist generators, the kit-cell extraction, the logic bench and the layout picture |
| signoff/ | the configuration, the project's copy of the locked limits, and pending |
| tests/ | tcltest files (tests/run.tcl), cases, fixtures and planted faults |
| model/ | the real-number SystemVerilog model and its testbench |
| trim/ | the trim search package, its transistor device and the record writer |
| records/ | configurations of recorded runs outside CI |
| flow/ | the clock generator's OpenROAD flow: script, configuration, constraints, hooks and timing runs |
| doc/ | datasheet, design note, design review, design failures, trim record, plots |

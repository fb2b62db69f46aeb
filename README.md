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
            G (1u)                         PCT: C1a 2u, C1b 1u, C1c 13u
 vin ──1k──▶──┤├── S1 ─[OTA1]─ v1 ──▶ C1a ─x─ C1b ─▶ S2 ─[OTA2]─┬─ vout ──▶ ADC (2 pF)
              D (159u) v1..S1          C1c: x..vcm     B (20u)   │
   vout ──C (1u)──▶ S1                                           │
   vout ──E (225u, unswitched)──▶ S1 ◀───────────────────────────┘
   trim[5:0] ─▶ trim_dac ─▶ OTA1 first-stage load (trima, trimb)
   clk ─▶ nonoverlap (sky130_fd_sc_hd) ─▶ p1 p1e p2 p2e and complements
   bias (beta multiplier, start-up) ─▶ OTA1, OTA2, trim_dac
```

Every block is a hand-written SPICE subcircuit on the kit's devices, except
the clock generator and the capacitor banks, whose netlists are typed out by
scripts from their sources. The unit capacitor is a 6.92 x 6.92 um
cap_mim_m3_1 (0.100 pF), and the filter holds 422 of them.

## Results

Every figure below comes from the schematic, except the rows marked
extracted, which simulate the drawn second integrator's extracted netlist
(see the layout section below and the design note), and the logic rows,
which come from the generator's gate-level RTL in Icarus. The tt
column is from one `signoff sim signoff/mulberry.toml BENCH --corner tt` run
each. The worst-corner column is from the first whole `signoff run` on a
clean clone (2026-12-24), except the step drift, whose bench was fixed after
it and re-run with `signoff sim` at tt and ff_hot only. The clock
generator was rebuilt after that run, so its rows, and the power at tt, come
from `signoff sim` at each corner on the new generator. tr_dc and
integ2_coeff were shortened, and trim_step reads its input level differently,
since that run, so their worst-corner figures come from the earlier benches.
Every `signoff run` writes each corner's figure to
build/signoff/mulberry/report.json and spec/table.md. The model and layout
rows of the specification are not built yet and stand in signoff/pending.
The transistor step is run, but its comparison with the model is not.

| Figure | Bench | tt | Worst corner | Limit |
|---|---|---|---|---|
| -3 dB frequency, transistors | tr_sweep | 1000.1 Hz | tt only | 980 to 1020 Hz |
| DC gain, transistors | tr_dc | +0.0044 dB | -0.0044 dB, ff_hot | -0.1 to 0.1 dB |
| Power, whole macro | power | 242.0 uW | tt only | 360 uW at most |
| OTA1 phase margin, worse phase, switched load | ota1_loop | 70.4 deg | 66.8 deg, ff_hot | 55 deg at least |
| OTA2 phase margin, worse phase, switched load | ota2_loop | 66.8 deg | 61.5 deg, ff_hot | 55 deg at least |
| OTA2 DC gain, worst of vout 0.5 to 1.35 V | ota2_gain | 80.4 dB | 74.4 dB, ff_hot | 70 dB at least |
| Bias current after a 1, 10 or 100 us ramp, against the forced state | bias_startup | 0.99999 | 0.99998, ss_cold | 0.95 to 1.05 |
| PCT coefficient k2 against 1/160, schematic | integ2_coeff | 0.24% low | 0.24%, ss_cold | 1.0% at most |
| PCT coefficient k2 against 1/160, extracted | integ2_coeff in signoff/integ2.toml | 0.27% low | 0.52% low, ss_cold | 1.0% at most |
| Trim step at vout | trim_step | 0.50 mV | 0.62 mV, ff_hot | 1.0 mV at most |
| Trim reach below and above code 32 | trim_step | 15.7 and 15.9 mV | 10.5 and 14.2 mV, ss_cold | 8 mV at least |
| Output offset at code 32, no mismatch | trim_step | +0.93 mV | | reported |
| vout drift over the 50 periods before the step | step_match | 0.0039% | 0.0193%, ff_hot (ss_cold not re-run) | 0.1% at most |
| Worst switch settling constant (Ron C) | tgate | 5.8 ns | 18.7 ns, ss_cold | 30 ns at most |
| Clock non-overlap and early lead | nonoverlap | 9.31 and 5.52 ns | 6.86 and 4.15 ns, ff_hot | 5 and 3 ns at least |
| Clock phase width | nonoverlap | 489.7 ns | 481.6 ns, ss_cold | 480 ns at least |
| Generator checks failed, Icarus with slow and fast SDF delays | logic | 0 | one run, no corner | 0 |
| Generator outputs unknown two periods after an all-X start | logic | 0 | one run, no corner | 0 |
| In-band output noise, an estimate from .noise | noise | 65 uV | 72.8 uV, ff_hot | 50 uV stretch, unmet |

## Layout of the second integrator

The second integrator is drawn in Magic by layout/integ2.tcl from the kit's
device generators: a common-centroid 8 x 8 array of cap_mim_m3_1 units with
C1a and C1b at the centre, C1c as the inner ring, B as the outer ring and a
ring of dummies, with OTA2 and the eight switches below it. `make layout`
writes build/layout/integ2.gds, and signoff/integ2.toml checks it (zero DRC
errors in KLayout and Magic, an LVS match in netgen) and runs its coefficient
on the extracted netlist.

![Second integrator layout, metal and MIM layers](doc/integ2_layout.png)

The picture is generated by `make layout-picture` (scripts/layout_png.py,
KLayout in batch) from the GDS of `make layout`.

## Set-up

The project needs ngspice 45, tclsh 8.6 with tcltest, GNU make, Magic 8.3,
the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`. The
clock generator's build and logic bench also need Icarus Verilog 13, Yosys
and the standalone OpenSTA (`sta`), and the layout picture needs the
klayout Python module under `PYTHON_EXE`. Only a run whose
last line is `SIGNOFF PASS` is signed off. While items stand in
signoff/pending, `signoff run` ends with `SIGNOFF OPEN`.

Build the generated netlists and run the typical-corner transistor response,
the main job of the macro:

    make typical

Run the tests, the Tcl tests and `signoff run` on every configuration in
signoff/ (this is what CI runs):

    make test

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
| benches/ | ngspice decks, their Tcl post-processing in benches/post/, and the generator's SystemVerilog testbenches in benches/logic/ |
| lib/ | Tcl measurement code: sine fit, -3 dB interpolation, fits, noise terms |
| layout/ | the Magic script that draws the second integrator |
| scripts/ | netlist generators, the kit-cell extraction, the logic bench and the layout picture |
| signoff/ | the configuration, the project's copy of the locked limits, and pending |
| tests/ | tcltest files (tests/run.tcl), cases, fixtures and planted faults |
| doc/ | design note, design review, design failures |

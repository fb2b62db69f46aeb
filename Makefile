SIGNOFF ?= signoff
CONFIG := signoff/mulberry.toml
GENERATED := cells/capbanks.spice cells/nonoverlap.spice benches/nonoverlap_taps.spice benches/taps.ngspice
PDK_ROOT ?= /opt/pdk
KIT_CELLS = $(sort $(patsubst sky130_fd_sc_hd__%,%,$(shell grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' rtl/nonoverlap.sv)))
EXTRACTED := build/cells/sky130_fd_sc_hd.spice

.PHONY: all netlists layout layout-plain layout-picture check-generated typical test tests signoff logic flow flow-short crossings trim-record model-offset-codes model-spectrum plots plot-tools datasheet clean

all: netlists

# NETLISTS
netlists: $(GENERATED) $(EXTRACTED)

cells/capbanks.spice: scripts/capbanks.tcl lib/biquad.tcl
	tclsh scripts/capbanks.tcl

cells/nonoverlap.spice: rtl/nonoverlap.sv scripts/sv2spice.tcl
	tclsh scripts/sv2spice.tcl rtl/nonoverlap.sv $@

# the block benches' generator, with pulses in place of most of its line
benches/nonoverlap_taps.spice benches/taps.ngspice &: cells/nonoverlap.spice cells/mulberry_lowpass.spice \
		scripts/nonoverlap_taps.tcl
	tclsh scripts/nonoverlap_taps.tcl cells/nonoverlap.spice cells/mulberry_lowpass.spice \
		benches/nonoverlap_taps.spice benches/taps.ngspice

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/integ2.gds

build/layout/integ2.gds: layout/integ2.tcl lib/biquad.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/integ2.tcl > integ2.log 2>&1
	grep -E '^(ARRAY|AREA|OTA2_AREA|UNIT_SITE|BIQUAD_CAPS|DRC_COUNT)' build/layout/integ2.log
	test -f $@

# the picture in the README, a generated file
layout-picture: build/layout/integ2.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/integ2.gds $(PLOT_DIR)/integ2_layout.png

# the plain integrator of the same coefficient, placed for its area
layout-plain:
	mkdir -p build/layout
	cd build/layout && INTEG2_VARIANT=plain $(MAGIC) ../../layout/integ2.tcl > integ2_plain.log 2>&1
	grep -E '^(ARRAY|AREA|OTA2_AREA|UNIT_SITE|ARRAY_AREA)' build/layout/integ2_plain.log

# The generator's kit cells as drawn, with junction areas and their own wiring. Built, never
# committed.
$(EXTRACTED): rtl/nonoverlap.sv scripts/extract_cells.tcl
	mkdir -p $(dir $@)
	OUT=$@ CELLS="$(KIT_CELLS)" magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc scripts/extract_cells.tcl \
		> $(dir $@)magic.log 2>&1 || { tail -5 $(dir $@)magic.log; exit 1; }

# The committed netlists must equal what their generators type out.
check-generated:
	rm -f $(GENERATED)
	$(MAKE) netlists
	git diff --exit-code -- $(GENERATED)

# MAIN JOB
typical: netlists layout
	$(SIGNOFF) sim $(CONFIG) tr_sweep --corner tt

# TESTS
tests:
	tclsh tests/run.tcl

# LOGIC
# The generator's self-checking bench and reset test, as the logic bench runs them.
logic:
	tclsh scripts/logic_bench.tcl build/logic

# FLOW
# The stock OpenROAD flow on the generator, with its violations, slack and kept line cells.
flow:
	sh flow/nonoverlap.sh build/flow

# The shortened line of tests/faults/short_line.patch, on a copy, must give a negative slack.
flow-short:
	rm -rf build/flow_short
	mkdir -p build/flow_short/copy
	cp -r rtl flow lib build/flow_short/copy/
	patch -p1 -d build/flow_short/copy < tests/faults/short_line.patch
	sh build/flow_short/copy/flow/nonoverlap.sh build/flow_short/run > build/flow_short/figures.txt
	cat build/flow_short/figures.txt
	awk '/^slack_(slow|fast)_ns = / { found++; if ($$3 < 0) negative++ } \
		END { exit !(found == 2 && negative > 0) }' build/flow_short/figures.txt

signoff: netlists layout
	$(SIGNOFF) run $(CONFIG)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, because the smaller ones would
# otherwise wait in front of the biquad's long benches. All but the last
# take two cores and print their logs once they end.
test: check-generated layout
	@status=0; mkdir -p build; \
	for config in $(filter-out $(lastword $(CONFIGS)),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config: log in build/$$name.log, printed when it ends"; \
		( $(SIGNOFF) run -j 2 $$config > build/$$name.log 2>&1; echo $$? > build/$$name.status ) & \
	done; \
	$(SIGNOFF) run $(lastword $(CONFIGS)) || status=1; \
	wait; \
	for config in $(filter-out $(lastword $(CONFIGS)),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		cat build/$$name.log; \
		[ "$$(cat build/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's
# ranges that the three sign-off corners leave out. Outside CI; run with -j.
CROSS_CONFIG := benches/crossings/corners.toml
CROSS_CORNERS := ss_hot_lowv ff_hot_lowv ff_cold ss_cold_lowrc ff_hot_highrc tt_cold tt_hot
CROSS_BENCHES := tgate ota1_loop ota1_gain ota2_loop ota2_gain ota_offset bias_startup trim_dac \
	nonoverlap power integ1_coeff integ2_coeff
CROSS_LOGS := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),build/crossings/$(bench)@$(corner).log))

crossings: $(CROSS_LOGS)
	grep -H "^row \|exit status" $(CROSS_LOGS) | sed 's|^build/crossings/||' > build/crossings/summary.txt
	cat build/crossings/summary.txt

build/crossings/%.log: $(GENERATED) $(EXTRACTED)
	@mkdir -p build/crossings
	( $(SIGNOFF) sim $(CROSS_CONFIG) $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
		--out build/crossings/$*; echo "exit status $$?" ) > $@ 2>&1

# PLOTS
# The datasheet's figures, from the folders of a whole signoff run (RUN, by
# default the last `make test`). gnuplot comes from Debian's gnuplot-nox.
RUN ?= build/signoff/mulberry
PLOT_DIR ?= doc/plots

plot-tools:
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }

# The datasheet's table of figures, from the last whole run of each configuration.
RUN_NAME ?= the last whole signoff run of each configuration
datasheet:
	tclsh scripts/datasheet_figures.tcl doc/datasheet_figures.rst "$(RUN_NAME)" \
		signoff/mulberry.toml build/signoff/mulberry/spec/values.csv \
		signoff/integ2.toml build/signoff/integ2/spec/values.csv

plots: plot-tools layout-picture
	mkdir -p $(PLOT_DIR)
	tclsh scripts/plots/response.tcl $(RUN) $(PLOT_DIR)/response.png
	tclsh scripts/plots/step.tcl $(RUN) $(PLOT_DIR)/step.png
	tclsh scripts/plots/offset.tcl $(RUN) $(PLOT_DIR)/offset.png
	tclsh scripts/plots/noise.tcl $(RUN) $(PLOT_DIR)/noise.png

# TRIM RECORD
# The trim search on the transistor biquad for three mismatch samples at tt,
# outside CI. doc/trim_record.rst is written from the run folders, misses and
# failed runs too, and the target fails when there is a miss.
TRIM_RECORD := $(SIGNOFF) sim records/trim.toml trim_record --corner tt --samples 3 --out build/trim_record

trim-record: $(GENERATED) $(EXTRACTED) build/layout/integ2.gds
	$(TRIM_RECORD); echo "signoff sim exit status $$?"
	tclsh trim/record_doc.tcl build/trim_record doc/trim_record.rst "$(TRIM_RECORD)"

# MODEL RECORDS
# The model's output offset at every trim code, at each corner and at -40, 27
# and 85 C, from one nominal model bench run a corner. Outside CI; run with -j3.
MODEL_CORNERS := tt ss_cold ff_hot

model-offset-codes: $(foreach corner,$(MODEL_CORNERS),build/model-codes/$(corner).log)
	tclsh scripts/model_offset_codes.tcl build/model-codes "$(MODEL_CORNERS)"

build/model-codes/%.log: $(GENERATED) $(EXTRACTED) build/layout/integ2.gds
	@mkdir -p build/model-codes
	$(SIGNOFF) sim $(CONFIG) model --corner $* --samples 0 --out build/model-codes/$* > $@ 2>&1

# A long output spectrum of the model at each corner's own temperature, with
# OTA2's gain over the output swing from its ota2_gain run, against the same
# model with the gain held at its vcm value.
model-spectrum: $(foreach corner,$(MODEL_CORNERS),build/model-codes/$(corner).log build/model-spectrum/ota2_$(corner).log)
	tclsh scripts/model_spectrum.tcl build/model-spectrum "$(MODEL_CORNERS)"

build/model-spectrum/ota2_%.log: $(GENERATED) $(EXTRACTED)
	@mkdir -p build/model-spectrum
	( $(SIGNOFF) sim $(CONFIG) ota2_gain --corner $* --out build/model-spectrum/ota2_$*; \
		echo "exit status $$?" ) > $@ 2>&1

clean:
	rm -rf build

SIGNOFF ?= signoff
CONFIG := signoff/mulberry.toml
GENERATED := cells/capbanks.spice cells/nonoverlap.spice

.PHONY: all netlists check-generated typical test tests signoff crossings clean

all: netlists

# NETLISTS
netlists: $(GENERATED)

cells/capbanks.spice: scripts/capbanks.tcl
	tclsh scripts/capbanks.tcl

cells/nonoverlap.spice: rtl/nonoverlap.sv scripts/sv2spice.tcl
	tclsh scripts/sv2spice.tcl rtl/nonoverlap.sv $@

# The committed netlists must equal what their generators type out.
check-generated:
	rm -f $(GENERATED)
	$(MAKE) netlists
	git diff --exit-code -- $(GENERATED)

# MAIN JOB
typical: netlists
	$(SIGNOFF) sim $(CONFIG) tr_sweep --corner tt

# TESTS
tests:
	tclsh tests/run.tcl

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: check-generated
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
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

build/crossings/%.log: $(GENERATED)
	@mkdir -p build/crossings
	( $(SIGNOFF) sim $(CROSS_CONFIG) $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
		--out build/crossings/$*; echo "exit status $$?" ) > $@ 2>&1

clean:
	rm -rf build

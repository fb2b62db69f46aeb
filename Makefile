SIGNOFF ?= signoff
CONFIG := signoff/mulberry.toml
GENERATED := cells/capbanks.spice cells/nonoverlap.spice

.PHONY: all netlists layout layout-plain layout-picture check-generated typical test tests signoff crossings clean

all: netlists

# NETLISTS
netlists: $(GENERATED)

cells/capbanks.spice: scripts/capbanks.tcl
	tclsh scripts/capbanks.tcl

cells/nonoverlap.spice: rtl/nonoverlap.sv scripts/sv2spice.tcl
	tclsh scripts/sv2spice.tcl rtl/nonoverlap.sv $@

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/integ2.gds

build/layout/integ2.gds: layout/integ2.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/integ2.tcl > integ2.log 2>&1
	grep -E '^(ARRAY|AREA|UNIT_SITE|BIQUAD_CAPS|DRC_COUNT)' build/layout/integ2.log
	test -f $@

# the picture in the README, a generated file
layout-picture: build/layout/integ2.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/integ2.gds doc/integ2_layout.png

# the plain integrator of the same coefficient, placed for its area
layout-plain:
	mkdir -p build/layout
	cd build/layout && INTEG2_VARIANT=plain $(MAGIC) ../../layout/integ2.tcl > integ2_plain.log 2>&1
	grep -E '^(ARRAY|AREA|UNIT_SITE|ARRAY_AREA)' build/layout/integ2_plain.log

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

signoff: netlists layout
	$(SIGNOFF) run $(CONFIG)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: check-generated layout
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

clean:
	rm -rf build

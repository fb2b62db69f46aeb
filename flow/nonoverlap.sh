#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-}}
if [ -z "$work" ]; then
    echo "usage: nonoverlap.sh WORK_FOLDER, or SIGNOFF_DIR set" >&2
    exit 1
fi

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS AND KIT
for tool in make openroad yosys tclsh; do
    command -v "$tool" > /dev/null || fail "missing tool $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] ||
    fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# STOCK FLOW
# make runs from the work folder, so nothing is written into FLOW_HOME.
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" finish > flow.log 2>&1 ||
    fail "the stock flow failed, see $work/flow.log"

results="$work/results/sky130hd/nonoverlap/base"

# ROUTING CHECKS AND EXTRACTION
spef="$work/min_rc.spef"
rm -f "$spef"
RESULTS="$results" SPEF="$spef" openroad -no_init -no_splash -exit "$root/flow/routed.tcl" > routed.log 2>&1 ||
    fail "the routing checks or the extraction failed, see $work/routed.log"

# TIMING
# Each corner is timed alone, and each clk edge in a run of its own.
for corner in slow fast; do
    for edge in fall rise; do
        CORNER=$corner EDGE=$edge ROOT="$root" RESULTS="$results" SPEF="$spef" \
            openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "timing_${corner}_$edge.log" 2>&1 ||
            fail "timing at $corner, clk $edge, failed, see $work/timing_${corner}_$edge.log"
    done
done

# FIGURES
tclsh "$root/flow/figures.tcl" "$root" "$work"

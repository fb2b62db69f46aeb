PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nonoverlap
export DESIGN_NICKNAME = nonoverlap
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/nonoverlap.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The stock power grid needs room for its met5 straps, so the die is larger than the cells ask.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75

# KEEP THE LINE
# The line's cells look like buffers to the resizer and the clock-tree builder. Every instance
# and net is made dont_touch before the floorplan's repair, and no port gets a buffer.
export FOOTPRINT_TCL = $(PROJECT_ROOT)/flow/keep.tcl
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0

# Sequencer flow settings for the stock OpenROAD flow

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
cell_libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/sequencer.sv
export SDC_FILE      = $(flow_dir)/constraint.sdc

# SDC_FILE is unset after synthesis, so the hook after the tree reads the SDC by this name
export SEQUENCER_SDC = $(flow_dir)/constraint.sdc

# Repair at the slow and the fast corner, timed as the report script times them
# The slow view (1.60 V, 100 C) lies beyond the 1.62 V and 85 C of the specification. The
# kit has no view at 1.98 V, so the fast corner is the nearest, 1.95 V at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cell_libs)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(cell_libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Small fixed floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Clock gate of the RTL kept
export PRE_FLOORPLAN_TCL = $(flow_dir)/keep_clock_gate.tcl

# Timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

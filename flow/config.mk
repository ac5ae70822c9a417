# trim_top on ihp-sg13g2: ORFS design configuration

# Paths count from this file, because the flow runs with make -C $(FLOW_HOME).
TRIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = trim_top
export PLATFORM    = ihp-sg13g2

# design
export VERILOG_FILES      = $(TRIM_ROOT)/rtl/trim_top.sv $(TRIM_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
# WAIT comes from RTL_WAIT in the project's Makefile, so that the netlist matches the simulated logic.
TRIM_WAIT := $(shell sed -n 's/^RTL_WAIT *:= *\([0-9][0-9]*\) *$$/\1/p' $(TRIM_ROOT)/Makefile)
ifeq ($(TRIM_WAIT),)
  $(error no RTL_WAIT in $(TRIM_ROOT)/Makefile)
endif
export VERILOG_TOP_PARAMS = WAIT $(TRIM_WAIT)
export SDC_FILE           = $(TRIM_ROOT)/flow/trim_top.sdc

# POST_CTS_TCL reads the SDC again under this name: the flow unsets SDC_FILE after synthesis.
export TRIM_SDC = $(SDC_FILE)

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(TRIM_ROOT)/flow/make_tracks.tcl

# clock tree
# Keep the tree within the Liberty's fanout limit of 8, which binds clock nets too: leaves of 8 sinks
# at most, and buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# Repair after the tree in POST_CTS_TCL, once the port delays count from the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(TRIM_ROOT)/flow/fastroute.tcl

# Fill with the plain fillers only: the flow fills after detailed routing, and the kit's decap cells
# are clean only when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# isalow_march through the stock ORFS flow, from the project's own mapped netlist
export DESIGN_NAME = isalow_march
export DESIGN_NICKNAME = isalow_march
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/rtl/isalow_march.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The power ring takes CORE_MARGIN on every side, so the core is 100 um square for the ring's stripes to fit.
export DIE_AREA = 0 0 135 135
export CORE_AREA = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.35

# The cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5
export MAKE_TRACKS = $(PROJECT_DIR)/flow/isalow_sequencer/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/isalow_sequencer/fastroute.tcl

# Clock tree
# The tree builder buffers the gated clock, which drives 26 flip-flops against Liberty's fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

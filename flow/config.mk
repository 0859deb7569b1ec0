# moltap logic, ORFS settings for IHP SG13G2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MOLTAP_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# design
export DESIGN_NAME = moltap_logic
export DESIGN_NICKNAME = moltap_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(MOLTAP_ROOT)/rtl/moltap_sync.sv $(MOLTAP_ROOT)/rtl/moltap_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/moltap_logic.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so the leaves take at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's decap cells are left out of the fill, which keeps the routed block clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

TESTMODE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = cbsc_testmode
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(TESTMODE_ROOT)/rtl/cbsc_testmode.sv
export SDC_FILE           = $(TESTMODE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(TESTMODE_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(TESTMODE_ROOT)/flow/fastroute.tcl

# FILL
# No decap cells, which are not clean on this kit when placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

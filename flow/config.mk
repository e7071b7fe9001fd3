# Decimator on ihp-sg13g2

export DESIGN_NAME = decimator
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/decimator.sv
export SDC_FILE      = $(DECIMATOR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and routing
export MAKE_TRACKS   = $(DECIMATOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DECIMATOR_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DESIGN_NAME     = sram_selftest
export DESIGN_NICKNAME = selftest
export PLATFORM        = ihp-sg13g2

SELFTEST_HOME := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(SELFTEST_HOME)/../../rtl/sram_selftest.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SELFTEST_HOME)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# ROUTING
# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), so every routing
# layer gets tracks on that grid, and global routing gets more room on each layer.
export MAKE_TRACKS   = $(SELFTEST_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(SELFTEST_HOME)/fastroute.tcl

# CLOCK TREE
# The kit's Liberty limits fanout to 8, which binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# FILL
# The platform's filler list includes decap cells, which are left out here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(SELFTEST_HOME)/corner_slack.tcl

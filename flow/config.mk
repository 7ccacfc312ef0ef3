# Trim register in the stock flow, run by flow/run.sh in a work folder of its own
export VIECOL_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = vco_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(VIECOL_ROOT)/rtl/vco_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VIECOL_ROOT)/flow/vco_trim.sdc

# The platform reads the period from the SDC's text and would find none in ours, which leaves
# ABC mapping for zero delay. This is the SDC's sclk period.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this copy of the path
export VIECOL_SDC = $(SDC_FILE)

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The stock power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.65

# Tracks on the cells' grid
export MAKE_TRACKS   = $(VIECOL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(VIECOL_ROOT)/flow/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, at the leaves and at the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(VIECOL_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

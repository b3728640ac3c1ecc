# Mulstro logic in the stock OpenROAD flow

export DESIGN_NAME     = mulstro_logic
export DESIGN_NICKNAME = mulstro_logic
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)mulstro_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export ABC_CLOCK_PERIOD_IN_PS = 4000

# slow and fast repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0

# The flow script sizes the core from the unbuffered synthesis area and passes CORE_AREA and
# DIE_AREA on the command line.
export PLACE_DENSITY ?= 0.68

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair only a few endpoints while known paths still fail, so the repairer does not spend
# its time on the same endpoints.
export TNS_END_PERCENT ?= 5
export MULSTRO_REPAIR_PASSES ?= 1

# balance clk125 and clk250, then repair, after the clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export MULSTRO_SDC  = $(FLOW_DIR)mulstro_logic.sdc

# global routing repair ran for tens of minutes on unfixable paths in trials
export SKIP_INCREMENTAL_REPAIR ?= 1

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0

# routing files: the platform's, or the tracks on the cells' grid
ifeq ($(MULSTRO_TRACKS),custom)
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
endif

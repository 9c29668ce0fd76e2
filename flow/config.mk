# ------------------------------------------------------------------------------
# config.mk    ORFS design configuration of cal_logic on ihp-sg13g2
# ------------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (flow/run.sh passes it,
# with WORK_HOME under build/flow/). Paths count from this file's folder, so
# the configuration works from any clone.

CAL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CAL_ROOT     := $(patsubst %/,%,$(dir $(CAL_FLOW_DIR)))

export DESIGN_NAME     = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM        = ihp-sg13g2

# SystemVerilog through Yosys's built-in read_slang
export VERILOG_FILES      = $(CAL_ROOT)/logic/cal_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAL_FLOW_DIR)/cal_logic.sdc

# Repair and report at both Liberty corners, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Floorplan: the stock power ring wants a core of 100 um or more, some 20 um
# inside the die. The core's corners lie on the site grid (0.48 um) and the
# rows (3.78 um): 100.8 um by 102.06 um (27 rows), 20 um or more inside a
# 141 um by 147 um die. Some 250 cells take about 40 % of its rows.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid (0.48 um sites, 3.78 um = 9 x 0.42 um rows)
export MAKE_TRACKS   = $(CAL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CAL_FLOW_DIR)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells alone: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

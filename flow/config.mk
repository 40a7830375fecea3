# cictherm_logic on ihp-sg13g2 sg13g2_stdcell, ORFS settings
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(FLOW_DIR)/../rtl
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = cictherm_logic
export DESIGN_NICKNAME = cictherm_logic
export PLATFORM        = ihp-sg13g2

# slang: full IEEE 1800 elaboration, as Verilator's;
# area mapping: at 500 ns, speed mapping only duplicates logic
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export VERILOG_FILES = $(RTL_DIR)/cictherm_sar.sv $(RTL_DIR)/cictherm_trim.sv \
                       $(RTL_DIR)/cictherm_logic.sv
export SDC_FILE      = $(FLOW_DIR)/cictherm_logic.sdc

# the kit's Liberty; repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.6

# clock tree: Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid; routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers without decaps, placed before detailed routing
export FILL_CELLS          =
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

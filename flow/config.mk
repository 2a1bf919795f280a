# Trim logic through the stock flow

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_sar.sv
export SDC_FILE = $(FLOW_DIR)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends of the kit. The kit's Liberty is a later revision than the
# platform's copy, so the flow reads the same files as the timing of flow/run.sh.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair with 0.2 ns to spare, because the flow repairs without the 5 % derate
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# The power ring needs a core of at least 100 um and 20 um around it.
export DIE_AREA = 0 0 145 150
export CORE_AREA = 20 20 125 130

# About a hundred cells, so spread them thinly
export PLACE_DENSITY = 0.3

# Keep the clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fix the router's only seed
export OR_SEED = 1

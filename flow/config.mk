# cal_sar in the stock ORFS flow on ihp-sg13g2, at 100 MHz
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_sar.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# two-corner repair on the kit's Liberty at the logic rail's extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
# hold repaired to 100 ps beyond the check, to cover the final extraction's other RC rules
export HOLD_SLACK_MARGIN = 0.1

# A core of 200 sites by 25 rows, about half full after synthesis. Its corner sits on the routing grid,
# and the margin holds the supply ring.
export DIE_AREA = 0 0 131.52 132.30
export CORE_AREA = 17.76 18.90 113.76 113.40
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' 0.48 by 0.42 grid, which slows the router.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The flow places fill after detailed routing, where the decap cells' metal can break the routed wires,
# so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# extraction rules for timing the final database: maximum RC at slow, minimum RC at fast
KIT_RCX := $(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx
export SLOW_RCX_RULES = $(KIT_RCX)/ihp-sg13g2.max.magic.rules
export FAST_RCX_RULES = $(KIT_RCX)/ihp-sg13g2.min.magic.rules

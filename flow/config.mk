export DESIGN_NAME = haber_lume_ctrl
export DESIGN_NICKNAME = haber_lume_ctrl
export PLATFORM = ihp-sg13g2

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CTRL_PROJECT_ROOT := $(patsubst %/,%,$(dir $(CTRL_FLOW_DIR)))

# SOURCES
# CTRL_RTL from the environment replaces the RTL; ctrl_flow.py makes it absolute.
export CTRL_RTL ?= $(CTRL_PROJECT_ROOT)/rtl/haber_lume_ctrl.sv
export VERILOG_FILES = $(CTRL_RTL)
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before POST_CTS_TCL runs; CTRL_SDC carries the path past it.
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export CTRL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fan-out limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# ROUTING
# Decap cells are left out of the fill. Fill goes in before detailed routing, where the
# router sees it; the flow's own fill step after routing then finds no gaps.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(CTRL_FLOW_DIR)/fill.tcl

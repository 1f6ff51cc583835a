export DESIGN_NAME = bostra_ctrl
export DESIGN_NICKNAME = bostra_ctrl
export PLATFORM = ihp-sg13g2

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/bostra_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree as well. with a buffer only every 100 um the
# root buffer drove all 16 clusters of the 118 flops directly
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# routing grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fillers go in ahead of detailed routing, and without decap cells, which break M1.b
# on this kit. the stock filler step after routing is left empty.
export FILL_CELLS =
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

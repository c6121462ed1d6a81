FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 62500

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair at both sign-off corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 holds on the clock tree too
# At 100 um between buffers the root drove all 16 leaf buffers, so 50 um adds a level above them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# the stock tracks miss the 0.48 um site and 0.42 um row grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers go in after detailed routing, where signoff's closing notes find decap cells unclean on
# this kit, so only plain fillers are listed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

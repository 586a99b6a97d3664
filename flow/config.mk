# Decimator flow settings

DECIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = dhow_decimator
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog through slang
export VERILOG_FILES ?= $(DECIM_FLOW_DIR)/../rtl/dhow_decimator.sv
export SDC_FILE = $(DECIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair at both corners, hold with some margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Source the SDC again once the tree is built, and repair timing there.
# SDC_FILE is unset by then, so the path travels as DECIM_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIM_FLOW_DIR)/post_cts.tcl
export DECIM_SDC_FILE = $(SDC_FILE)

# Keep every clock buffer within Liberty's fanout limit of 8.
# At 100 um between buffers the root drove 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(DECIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DECIM_FLOW_DIR)/fastroute.tcl

# Fill before detailed routing, and with no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DECIM_FLOW_DIR)/fill.tcl

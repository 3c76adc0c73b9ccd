# sinc3_decim on the stock flow for ihp-sg13g2

CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/../..)

export DESIGN_NAME = sinc3_decim
export DESIGN_NICKNAME = sinc3_decim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sinc3_decim.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair both corners, since the flow alone repairs one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid, and a routing layer adjustment of 0.3
export MAKE_TRACKS = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

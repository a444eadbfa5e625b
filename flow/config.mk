RUFTIA_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ruftia_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(RUFTIA_FLOW)/../rtl/ruftia_ctrl.sv
export SDC_FILE      = $(RUFTIA_FLOW)/ruftia_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export IO_CONSTRAINTS = $(RUFTIA_FLOW)/pins.tcl
# four tracks between pins, room for a via to metal3 on each where the tile joins them
export PLACE_PINS_ARGS = -min_distance 4 -min_distance_in_tracks
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS   = $(RUFTIA_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(RUFTIA_FLOW)/fastroute.tcl

# fillers only: they go in after detailed routing, where the metal1 of a decap cell could meet a route
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

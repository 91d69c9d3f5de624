# Controller acq on sg13g2_stdcell

export DESIGN_NAME = acq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(ROOT_DIR)/rtl/acq.sv
export SDC_FILE = $(ROOT_DIR)/flow/acq.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit libraries
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(ROOT_DIR)/flow/make_tracks.tcl

# Pins go on the top and bottom edges only. On the left and right, every Metal1 rail ends in a
# via stack to the ring, and a pin beside one held a spacing violation through about 20 router
# iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree
# The kit's Liberty allows a fanout of 8 on clock nets too, so a leaf takes 8 sinks at most and
# the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold is repaired to 0.1 ns in the flow's own session to leave room for the extracted
# parasitics that the routed timing reads.
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(ROOT_DIR)/flow/fastroute.tcl
export ACQ_SDC = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(ROOT_DIR)/flow/restore_clock.tcl

# Fill cells go in before detailed routing so that the router sees them, and without decaps.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ROOT_DIR)/flow/fill.tcl

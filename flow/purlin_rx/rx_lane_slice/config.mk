# Receive lane slice

export DESIGN_NAME = rx_lane_slice
SLICE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(SLICE_DIR)/../../common.mk

# Name the results as a block of the receiver
# The stock flow's BLOCKS rule looks for them under purlin_rx_rx_lane_slice.
export DESIGN_NICKNAME = purlin_rx_rx_lane_slice

# Floorplan
# A narrow slice, 160 um by 400 um, which the receiver places in two rows of nine, so
# that a row spans 1.5 mm. Timing-driven placement keeps the slice's clk125 decision
# paths short.
export DIE_AREA = 0 0 160.08 399.84
export CORE_AREA = 5.52 5.44 154.56 394.4
export PLACE_DENSITY = 0.55
export GPL_TIMING_DRIVEN = 1

# Pins
# The front end's ports leave the top edge, which faces the die's edge in the
# receiver, and every other port leaves the bottom edge toward the receiver's logic.
export IO_CONSTRAINTS = $(SLICE_DIR)/pins.tcl

# Allow a pin on every track
# The bottom edge's 171 ports would fill all 170 places at the stock two tracks apart.
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

# Keep met5 free for the receiver
# The slice's grid ends in met4 straps, which the receiver's met5 straps meet.
export PDN_TCL = $(SLICE_DIR)/pdn.tcl
export MAX_ROUTING_LAYER = met4

# Write a typical view beside the slow and fast ones
# The stock BLOCKS rule names the block's Liberty rx_lane_slice_typ.lib, and the
# receiver's synthesis reads it to black-box the slice, but the abstract step writes
# only the views of CORNERS. The typical view serves synthesis alone.
ifeq ($(MAKECMDGOALS),do-generate_abstract)
export CORNERS = slow fast typ
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
endif

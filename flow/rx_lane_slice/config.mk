# Receive lane slice

export DESIGN_NAME = rx_lane_slice
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

# Floorplan
# A slice is small enough to pack, and timing-driven placement keeps its clk125
# decision paths short. Give other values on the make command line to compare.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.55
export GPL_TIMING_DRIVEN = 1

# Receive logic

export DESIGN_NAME = purlin_rx
RECEIVER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(RECEIVER_DIR)/../common.mk

# Place the hardened lane slice 18 times
# The stock flow builds the block from rx_lane_slice/config.mk in this folder, and
# common.mk adds the views it writes to the slow and fast Liberty lists.
export BLOCKS = rx_lane_slice

# Floorplan
# Two rows of nine slices face a band of the top's logic, each slice with its front
# end ports toward the die's edge. The die is 3,476 sites by 418 rows with a band
# 300 um tall, and floorplan.tcl sets where the slices stand.
export DIE_AREA = 0 0 1598.96 1136.96
export CORE_AREA = 5.52 5.44 1593.44 1131.52
export MACRO_PLACEMENT_TCL = $(RECEIVER_DIR)/macros.tcl
export MACRO_PLACE_HALO = 4 4
export IO_CONSTRAINTS = $(RECEIVER_DIR)/pins.tcl
export TAPCELL_TCL = $(RECEIVER_DIR)/tapcell.tcl

# Allow a pin on every track
# The 481 ports of the host, the data and the replica share the band's 300 um on the
# two sides, which holds only 440 pins at the stock two tracks apart.
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

# Leave the ports unbuffered
# A front end port joins its slice's pin across the channel at the die's edge, where
# tapcell.tcl leaves no row, so a port buffer would sit in the band and its wires
# would have to cross the slice.
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.45

# Place for timing
# The shared controllers reach all 18 slices, so their paths are set by wire.
export GPL_TIMING_DRIVEN = 1

# Place without the routability-driven pass
# Its inflation rounds never reached their target on the flat receiver and took most
# of an eight-minute global placement on two threads.
export GPL_ROUTABILITY_DRIVEN = 0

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
# end ports toward the die's edge. The die is 3,476 sites by 492 rows with a band
# 500 um tall, and floorplan.tcl sets where the slices stand. About 900 wires from
# the slices' status, terms and words cross the band's middle on each side, which a
# 300 um band could not hold.
export DIE_AREA = 0 0 1598.96 1338.24
export CORE_AREA = 5.52 5.44 1593.44 1332.8
export MACRO_PLACEMENT_TCL = $(RECEIVER_DIR)/macros.tcl
export MACRO_PLACE_HALO = 4 4
export IO_CONSTRAINTS = $(RECEIVER_DIR)/pins.tcl
export TAPCELL_TCL = $(RECEIVER_DIR)/tapcell.tcl
export PLACE_DENSITY = 0.30

# Leave the ports unbuffered
# A front end port joins its slice's pin across the channel at the die's edge, where
# tapcell.tcl leaves no row, so a port buffer would sit in the band and its wires
# would have to cross the slice.
export DONT_BUFFER_PORTS = 1

# Place for timing
# The shared controllers reach all 18 slices, so their paths are set by wire.
export GPL_TIMING_DRIVEN = 1

# Place without the routability-driven pass
# Its inflation rounds never reached their target on the flat receiver and took most
# of an eight-minute global placement on two threads.
export GPL_ROUTABILITY_DRIVEN = 0

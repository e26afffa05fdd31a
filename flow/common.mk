# Shared flow settings

# Locate the project
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = sky130hd
export DESIGN_NICKNAME = $(DESIGN_NAME)

# Read the RTL with slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl

# Time both corners
# A design with blocks adds their slow and fast views, which the stock flow's BLOCKS
# gathers in ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS but reads at no corner itself.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(ADDITIONAL_FAST_LIBS)

# Repair timing after the tree
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG)))/$(DESIGN_NAME).sdc
export PURLIN_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export NUM_CORES ?= 2

# Give ABC the fastest period in ps
# ORFS reads the first -period of the SDC as picoseconds, which on this kit's ns
# SDC asks ABC for an 8 ps design, so the period is set here.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Place without the timing-driven pass
# Its virtual repair added 16% of area and minutes of run time on the flat receiver,
# and timing is repaired after the tree anyway.
export GPL_TIMING_DRIVEN = 0

# Repair the worst fifth of the failing endpoints, and skip the stage reports
# The full TNS repair after global routing took six minutes on the transmitter
# alone. The bench times the final layout itself, so the stage reports are not needed.
export TNS_END_PERCENT = 20
export SKIP_REPORT_METRICS = 1

# Keep one site between cells
# Pin access checks every pair of abutting cells and took twelve minutes on the
# transmitter, in global and again in detailed routing. A one-site gap on each side
# cut it to less than half, and the sparse cores have room for it.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Skip the repair after global routing
# The paths that miss are in the RTL, and the repair after the tree has done what sizing can.
export SKIP_INCREMENTAL_REPAIR = 1

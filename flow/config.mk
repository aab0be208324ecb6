# -----------------------------------------------------------------------------
# config.mk -- OpenROAD flow settings of the datapath
# -----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ISLARK_ROOT  := $(abspath $(FLOW_DIR)/..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME     = islark_dp
export DESIGN_NICKNAME = islark_dp
export PLATFORM        = sky130hd

# Every datapath source but the d_cosim wrapper, so new modules are picked up.
export VERILOG_FILES   = $(filter-out %/islark_dp_cosim.sv,$(sort $(wildcard $(ISLARK_ROOT)/rtl/*.sv)))
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# abc reads the first period of the SDC as picoseconds, so it is given that
# of the ring clocks, the shortest, in its own unit.
export ABC_CLOCK_PERIOD_IN_PS = 8681

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

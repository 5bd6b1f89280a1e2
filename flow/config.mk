# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the sinc3 decimator
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------------
export DESIGN_NAME   = sinc3
export PLATFORM      = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sinc3.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ---- synthesis -------------------------------------------------------------
# The flow would read the SDC's period as picoseconds, so give it here.
export ABC_CLOCK_PERIOD_IN_PS = 195312
export ABC_AREA               = 1

# ---- corners ---------------------------------------------------------------
# At 1.60 V the cold ss view is slower than the hot one (temperature inversion).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan -------------------------------------------------------------
# A site of padding each side eases pin access, so the router needs no slow
# passes over stubborn tiles (half the run time here).
export DIE_AREA                           = 0 0 180 180
export CORE_AREA                          = 10.12 10.88 170.2 168.64
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- repair ----------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1

# ---- machine ---------------------------------------------------------------
export NUM_CORES ?= $(shell cores=$$(nproc); echo $$(( cores < 2 ? cores : 2 )))

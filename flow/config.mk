# ============================================================================
# config.mk  Stock flow settings of the test-mode controller
# ============================================================================

export DESIGN_NAME     = pufref_tmctl
export DESIGN_NICKNAME = pufref_tmctl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(DESIGN_DIR)/../rtl/pufref_tmctl.sv
export SDC_FILE        = $(DESIGN_DIR)/pufref_tmctl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# vddl runs from 1.62 to 1.98 V. The kit's nearest views are 1.60 V at
# 100 C and 1.95 V at -40 C.
CELL_LIB_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and place
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.50

# ----------------------------------------------------------------------------
# Machine
# ----------------------------------------------------------------------------
export NUM_CORES = 2

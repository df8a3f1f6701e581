export DESIGN_NAME     = flareg_ctrl
export DESIGN_NICKNAME = flareg_ctrl
export PLATFORM        = sky130hd

CTRL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(CTRL_DIR)/flareg_ctrl.sv
export SDC_FILE      = $(CTRL_DIR)/constraint.sdc

# FLOORPLAN
# A 40 um core holds the 50 cells with room for the power straps.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# CORNERS
# Synthesis maps at tt, repair and timing see ss at 100 C, 1.60 V and ff at -40 C, 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.2

export TNS_END_PERCENT = 100

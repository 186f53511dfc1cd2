# ---------------------------------------------------------------------------
# config.mk -- OpenROAD flow settings of the sequencer
# ---------------------------------------------------------------------------
FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = refbuf_ctrl
export DESIGN_NICKNAME = refbuf_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DESIGN_DIR)/../rtl/refbuf_ctrl.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
KIT_LIB_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 10 10 100 100
export PLACE_DENSITY = 0.45

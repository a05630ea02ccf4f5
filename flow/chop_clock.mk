# ----------------------------------------------------------------------------
# chop_clock.mk  OpenROAD flow configuration of the chopper clock logic
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = chop_clock
export DESIGN_NICKNAME    = chop_clock
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/chop_clock.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/chop_clock.sdc

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The core is far larger than the dozen cells need, because the met4 and met5
# power straps must fit across it.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 1

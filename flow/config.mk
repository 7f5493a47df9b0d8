export DESIGN_NAME = lanca_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/lanca_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC hangs on a long TMPDIR, as a run folder's is.
export TMPDIR = /tmp

# TIMING CORNERS
# Both bound the channel's slow_cold (ss, 1.7 V, 0 C) and fast_hot (ff, 1.9 V, 70 C) corners.
LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 170 170
export CORE_AREA = 10 10 160 160

# REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# PLACEMENT
# Timing-driven placement is left out because the longest register path takes less than a fifth of the period.
export GPL_TIMING_DRIVEN = 0

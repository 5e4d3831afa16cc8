# Trim logic on sg13g2_stdcell

export DESIGN_NAME = trim_fsm
export DESIGN_NICKNAME = trim_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))/../rtl/trim_fsm.sv
export SDC_FILE = $(dir $(DESIGN_CONFIG))/constraint.sdc

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# Repair both corners, with margin for the 5% derate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.25

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export USE_FILL = 1

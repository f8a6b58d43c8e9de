export DESIGN_NAME     = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM        = sky130hd

export CAL_LOGIC_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(CAL_LOGIC_FLOW)../rtl/cal_logic.sv
export SDC_FILE           = $(CAL_LOGIC_FLOW)cal_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow: ss at 1.60 V and -40 C, the nearest library below the 1.7 V supply, cold because the
# cells are slower cold at this supply. Fast: ff at 1.95 V and -40 C, the fastest above 1.9 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.2

here := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = catcal_ctrl
export DESIGN_NICKNAME = catcal_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(here)../rtl/catcal_ctrl.sv
export SDC_FILE = $(here)constraint.sdc

# the repair after the tree reads the SDC under this name, because the flow drops SDC_FILE by then
export CATCAL_SDC = $(SDC_FILE)

# slow and fast corners
# The kit's nearest views lie outside the supply and temperature range (1.71 to 1.89 V, -40 to 85 C).
kit_lib = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# timing repair
# Port budgets count from the built tree, so the repair after it runs in POST_CTS_TCL.
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN = 0.1

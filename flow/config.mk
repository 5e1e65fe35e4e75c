FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow: ss at 1.60 V and -40 C, below the specification's 1.62 V and 0 C; of the kit's ss
# views at 1.60 V it has the least setup slack here (temperature inversion). Fast: ff at
# 1.95 V, the kit's highest supply (the specification goes to 1.98 V), and -40 C, with less
# hold slack here than the ff views at 1.95 V and 100 C or at 1.76 V and -40 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

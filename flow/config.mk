# Sinc3 decimator on sky130hd
ANSA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SC_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sinc3
export DESIGN_NICKNAME    = sinc3
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ANSA_ROOT)/rtl/sinc3.sv
export SDC_FILE           = $(ANSA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The stock flow repairs only one corner unless CORNERS names both.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

export NUM_CORES = 2

# Inscad SAR logic on sky130hd

FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
CELL_LIB_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = inscad_sar
export DESIGN_NICKNAME = inscad_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/inscad_sar.sv
export SDC_FILE      = $(FLOW_FOLDER)/constraint.sdc

# Synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Repair at both Liberty corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIB_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIB_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# Router seed
export OR_SEED = 42

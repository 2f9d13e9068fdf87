# Timing logic through the stock flow on sky130hd
FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)

export DESIGN_NAME     = timing
export DESIGN_NICKNAME = timing
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/timing.sv
export SDC_FILE      = $(FLOW_FOLDER)/constraint.sdc

# About 60 cells: a fixed core with room for two met4 and met5 straps of the stock grid
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# The stock flow repairs one corner unless it is given both.
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 1

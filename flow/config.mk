# Test mode on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JARS_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = testmode
export PLATFORM = sky130hd

export VERILOG_FILES = $(JARS_ROOT)/rtl/testmode.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/testmode.sdc

# Floorplan, with the core 10 um inside the die so that no met4 strap and its via stack lands beside an edge pin
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.6

# Repair at the slowest and fastest libraries that cover 1.71 V to 1.89 V and -40 C to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

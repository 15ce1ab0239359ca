# bpa_seq ORFS configuration

export DESIGN_NAME = bpa_seq
export PLATFORM    = sky130hd

# Read the SystemVerilog with slang
PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_HOME)/rtl/bpa_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_HOME)/flow/bpa_seq.sdc

# Repair at both sign-off corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = caelum_sinc3
export DESIGN_NICKNAME = caelum_sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/caelum_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast liberty, both repaired and both reported
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

export NUM_CORES = 2

# slack at each corner, antennas and unrouted nets of the final layout
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl

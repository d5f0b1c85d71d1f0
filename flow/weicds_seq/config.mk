# weicds sequencer on sky130hd, ORFS stock flow
export DESIGN_NAME = weicds_seq
export DESIGN_NICKNAME = weicds_seq
export PLATFORM = sky130hd

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

# Yosys's own reader, because read_slang refuses the pd flip-flops, which have both an
# asynchronous set and an asynchronous reset
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/weicds_seq.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Timing corners. The kit has no Liberty at 1.62 or 1.98 V, so the slow one sits just below
# the logic supply's floor and the fast one is the fastest set there is.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100

export OR_SEED = 1

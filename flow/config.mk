FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ramp_counter
export DESIGN_NICKNAME = ramp_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(COUNTER_RTL)
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/ramp_counter.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# pins at the edge of a 1 um margin met the stripes on met3 (metal spacing)
export CORE_MARGIN = 5

# slow and fast as signoff times sky130hd; synthesis maps at typical
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 1
export NUM_CORES = 2

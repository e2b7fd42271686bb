# design configuration of the logic for the stock OpenROAD flow in $(FLOW_HOME), read by flows/logic_flow.py
export DESIGN_NAME = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SDC_FILE = $(LOGIC_ROOT)/flows/logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners around the specification's ss (1.71 v, -40 c) and ff (1.89 v, 105 c), the derate is in the sdc
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# three threads: two runs gave byte-identical reports and the one-thread slack figures (notes/logic.md)
export NUM_CORES = 3

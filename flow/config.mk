# search on sky130hd, stock OpenROAD-flow-scripts; paths come from flow/run.sh
export DESIGN_NAME = search
export DESIGN_NICKNAME = search
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEARCH_HOME)/rtl/search.sv
export SDC_FILE = $(SEARCH_HOME)/flow/search.sdc

# timing at both ends of dvdd: slow at -40 C and 1.60 V, fast at 1.95 V
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# about 40 flops and their logic, with 38 pins round the edge
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100

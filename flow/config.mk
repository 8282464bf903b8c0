# octant_logic through OpenROAD-flow-scripts on sky130hd (run by flow/flow.sh)
FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = octant_logic
export DESIGN_NICKNAME = octant_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SRC)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_SRC)/octant_logic.sdc
export SYNTH_HDL_FRONTEND = slang
# without it the counters' adders map to slow ripple chains
export SYNTH_ARGS         = -noabc

# timing at both Liberty extremes; synthesis stays on the typical library
LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.1

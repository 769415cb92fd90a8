# clamod_logic on sky130hd through the stock flow (clamod/logic_flow.py sets CLAMOD_ROOT)

CLAMOD_ROOT ?= $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = clamod_logic
export DESIGN_NICKNAME = clamod_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(CLAMOD_ROOT)/rtl/,clamod_logic.sv clamod_regs.sv clamod_seq.sv \
  clamod_monitor.sv clamod_lock.sv clamod_lms.sv clamod_mash.sv)
export SDC_FILE = $(CLAMOD_ROOT)/flow/clamod_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the adders come out as slow ripple chains
export SYNTH_ARGS = -noabc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The router stops on a count of iterations, never on time
export DETAILED_ROUTE_END_ITERATION = 64

export NUM_CORES ?= 2
export OR_SEED = 1

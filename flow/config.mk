# ORFS design configuration of the start-up health test (rtl/health_test.sv) on sky130hd.
# Paths count from this file, so the flow runs from any WORK_HOME (flow/run.sh puts it in $SIGNOFF_DIR).
HT_FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
HT_RTL_DIR  := $(realpath $(HT_FLOW_DIR)/../rtl)
HT_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = health_test
export DESIGN_NICKNAME = health_test
export PLATFORM        = sky130hd

# SystemVerilog through yosys' built-in slang frontend; health_params.svh sits beside the RTL.
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(HT_RTL_DIR)/health_test.sv
export VERILOG_INCLUDE_DIRS = $(HT_RTL_DIR)
export SDC_FILE            = $(HT_FLOW_DIR)/constraint.sdc

# Two timing corners, repaired together: slow = ss, 1.60 V, -40 C, and fast = ff, 1.95 V, -40 C, the
# Liberty nearest the specification's 1.62 V and 1.98 V; at 1.60 V the ss cell is slower cold than at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold and setup repaired to 0.1 ns beyond zero, on top of the SDC's 5% derate and uncertainty.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A small die: 40-50 flip-flops and their counters' logic at 60% of the core (routes clean up to
# K = 2000 and cutoffs of 1024).
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.75

# No equivalence check (eqy) in the bench; the stock LVS target fails as installed and is not run.
export EQUIVALENCE_CHECK = 0

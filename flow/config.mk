# ORFS design configuration of the test-mode logic (sky130hd); flow/flow.mk runs it
export DESIGN_NAME     = gt_testmode
export DESIGN_NICKNAME = gt_testmode
export PLATFORM        = sky130hd

export GT_ROOT         := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES   = $(GT_ROOT)/rtl/gt_testmode.sv
export SDC_FILE        = $(GT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

include $(GT_ROOT)/flow/corners.mk
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(GT_SLOW_LIB)
export FAST_LIB_FILES  = $(GT_FAST_LIB)

# the smallest die that routes cleanly: flow runs at 40, 60, 70 and 80% all routed with no
# violation and 85% failed detailed placement in CTS; 80% gives a 56.51 um square at 93%
# of the rows
export CORE_UTILIZATION = 80
export PLACE_DENSITY    = 0.90
# the reset synchronisers' removal checks bind hold at the slow corner; a margin of 0.3 ns
# added 21 hold buffers that no longer fitted at 80% (detailed placement failed in CTS)
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

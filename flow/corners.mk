# the flow's two corners, shared by flow/config.mk (ORFS) and flow/flow.mk (flow/sta.tcl).
# The product runs at 1.5 .. 1.98 V and 0 .. 70 C. At these low supplies the cells are slowest
# cold, so ss at 1.44 V and -40 C lies beyond the product's slow end; ff at 1.95 V and -40 C is
# the kit's fastest view (1.98 V has none; the 5% derate covers the step)
GT_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
GT_SLOW_LIB = $(GT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
GT_FAST_LIB = $(GT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

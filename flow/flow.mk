# test-mode logic through ORFS (sky130hd) and its KLayout DRC, then flow/sta.tcl at each corner
# alone and the figures from the flow's own reports (flow/flow_report.py). The flow's lvs
# target fails as installed and is not called.
PY ?= python3
FLOW_WORK := $(CURDIR)/build/flow
FLOW_VARIANT := base
FLOW_RUN = $(FLOW_WORK)/results/sky130hd/gt_testmode/$(FLOW_VARIANT)
include flow/corners.mk

.PHONY: flow

# the flow starts from nothing each time, so its time and results belong to these sources
flow:
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@TMPDIR=/tmp /usr/bin/time -f "wall_s %e user_s %U sys_s %S" -o $(FLOW_WORK)/time.txt \
	  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_WORK) FLOW_VARIANT=$(FLOW_VARIANT) NUM_CORES=2 all drc > $(FLOW_WORK)/orfs.log 2>&1 \
	  || { tail -n 40 $(FLOW_WORK)/orfs.log; echo "flow: ORFS failed (build/flow/orfs.log)" >&2; exit 1; }
	@for c in slow fast; do \
	  lib=$(GT_SLOW_LIB); [ $$c = fast ] && lib=$(GT_FAST_LIB); \
	  GT_ODB=$(FLOW_RUN)/6_final.odb GT_SDC=flow/constraint.sdc GT_SPEF=$(FLOW_RUN)/6_final.spef \
	  GT_LIB=$$lib GT_REPORT=$(FLOW_WORK)/sta_$$c.rpt \
	  openroad -no_init -exit flow/sta.tcl > $(FLOW_WORK)/sta_$$c.txt 2>&1 \
	    || { cat $(FLOW_WORK)/sta_$$c.txt; echo "flow: timing at $$c failed" >&2; exit 1; }; \
	done
	@$(PY) flow/flow_report.py $(FLOW_WORK) $(FLOW_VARIANT)

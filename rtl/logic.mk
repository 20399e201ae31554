# test-mode logic in Icarus: logic_tb (self-checking bench) and logic_reset (reset test); beh_tb,
# the behavioural view of the whole IP (rtl/gyrotrack_beh.sv) in its self-checking bench
IVERILOG ?= iverilog
VVP ?= vvp
LOGIC_DIR := build/logic
LOGIC_RTL := rtl/gt_testmode.sv
BEH_RTL := rtl/gyrotrack_beh.sv

.PHONY: logic_tb logic_reset beh_tb

# $(1) bench name, $(2) bench file, $(3) the figure lines it must print, $(4) the RTL
define logic_sim
	@mkdir -p $(LOGIC_DIR)
	@rm -f $(LOGIC_DIR)/$(1).vvp $(LOGIC_DIR)/$(1).log
	@$(IVERILOG) -g2012 -Wall -I rtl -o $(LOGIC_DIR)/$(1).vvp $(4) $(2) \
	  || { echo "$(1): iverilog failed" >&2; exit 1; }
	@rc=0; $(VVP) -n $(LOGIC_DIR)/$(1).vvp > $(LOGIC_DIR)/$(1).log 2>&1 || rc=$$?; \
	  cat $(LOGIC_DIR)/$(1).log; \
	  if [ $$rc -ne 0 ]; then echo "$(1): vvp exited with $$rc" >&2; exit 1; fi; \
	  for f in $(3); do \
	    n=$$(grep -cE "^$$f = [0-9]+$$" $(LOGIC_DIR)/$(1).log); \
	    if [ "$$n" != 1 ]; then echo "$(1): '$$f = N' printed $$n times, not once" >&2; exit 1; fi; \
	  done
endef

logic_tb:
	$(call logic_sim,tb_testmode,benches/logic/tb_testmode.sv,checks failures,$(LOGIC_RTL))

logic_reset:
	$(call logic_sim,tb_reset,benches/logic/tb_reset.sv,unknown_outputs,$(LOGIC_RTL))

beh_tb:
	$(call logic_sim,tb_gyrotrack_beh,benches/logic/tb_gyrotrack_beh.sv,checks failures,$(BEH_RTL))

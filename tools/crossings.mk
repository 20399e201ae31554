# The crossings (included by the top Makefile; run once outside CI, not by make signoff):
#   make crossings        every block bench at tt, ss_cold, ff_hot and at each crossing of
#                         crossings/crossings.toml, two signoff sim runs at a time, then the
#                         table build/crossings/table.md
#   make crossings-clean  forget the runs, so the next make crossings runs them all again
# Each run is `signoff sim crossings/crossings.toml BENCH --corner NAME --out build/x-NAME-BENCH`,
# its output in build/x-NAME-BENCH.log (first line: the date and the command) and its exit status
# in build/x-NAME-BENCH.rc, dated when the run began. A run is made again when its bench, the
# cells or the configuration are newer. The table script exits non-zero when a run failed or a
# bounded row was missed.
PY ?= python3
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_CORNERS := tt ss_cold ff_hot ss_cold_rctyp ff_hot_1v5 ss_cold_1v98 ff_cold_1v5 ss_cold_rclow ff_hot_rchigh \
  sf_cold_1v5 sf_hot_1v98 sf_hot_1v5 sf_cold_1v98 fs_cold_1v5 fs_hot_1v98 fs_hot_1v5 fs_cold_1v98
CROSSINGS_BENCHES := vco canary buffer mismatch
CROSSINGS_SRC := $(CROSSINGS_CONFIG) $(wildcard cells/*.spice) benches/measure.py
# what a bench reads beside its own files
CROSSINGS_DEPS_mismatch := $(wildcard model/*.py) benches/blocks.py

define crossing_run
build/x-$(1)-$(2).rc: $$(CROSSINGS_SRC) $$(CROSSINGS_DEPS_$(2)) \
  $$(wildcard benches/$(2).sp benches/$(2)_post.py benches/$(2).py)
	@mkdir -p build
	@echo "== crossing $(1): $(2)"
	@s=$$$$(date +%s); \
	  { echo "# $$$$(date -u '+%Y-%m-%d %H:%M UTC') signoff sim $(CROSSINGS_CONFIG) $(2) --corner $(1) --out build/x-$(1)-$(2)"; \
	  signoff sim $(CROSSINGS_CONFIG) $(2) --corner $(1) --out build/x-$(1)-$(2); } > build/x-$(1)-$(2).log 2>&1; \
	  echo $$$$? > $$@; touch -d @$$$$s $$@
endef
$(foreach c,$(CROSSINGS_CORNERS),$(foreach b,$(CROSSINGS_BENCHES),$(eval $(call crossing_run,$(c),$(b)))))

CROSSINGS_RC := $(foreach c,$(CROSSINGS_CORNERS),$(foreach b,$(CROSSINGS_BENCHES),build/x-$(c)-$(b).rc))

.PHONY: crossings crossings-runs crossings-clean
# the runs go through a make of their own with -j2: at most two ngspice runs whatever -j is given
crossings:
	$(MAKE) --no-print-directory -j2 -f tools/crossings.mk crossings-runs
	$(PY) tools/crossings_table.py --config $(CROSSINGS_CONFIG) --out build/crossings/table.md \
	  --corners $(CROSSINGS_CORNERS) --benches $(CROSSINGS_BENCHES)

crossings-runs: $(CROSSINGS_RC)

crossings-clean:
	rm -rf build/x-*-* build/crossings

# gyrotrack: make targets.
#   make run      the main job: the whole generator at typical (clock bench), prints the ratio and
#                 writes build/plots/wake_tt.png (VCTRL and fVCO after wake)
#   make test     the project's own tests (measurement code, trim search logic, sweep parsing)
#   make signoff  signoff run on every configuration in signoff/ (minutes; CI does this)
#   make tables   the gm/ID and delay sweeps the blocks are sized from (doc/plots/sizing_*.png)
#   make layout   every block's GDS and the whole IP's, build/gds/gyrotrack.gds (layout/gyrotrack.py);
#                 make lef writes its abstract, build/lef/gyrotrack.lef (Magic); make extract matches
#                 each drawing and writes build/extracted/*.spice: the whole IP's is the netlist every
#                 whole-generator bench simulates
#   make plots    the datasheet's curves from simulation (doc/plots/*.png and their captions)
#   make logic_tb, make logic_reset, make flow   the test mode's bench, reset test and flow
#   make beh_tb   the behavioural view of the whole IP (rtl/gyrotrack_beh.sv) in its bench
CONFIG := signoff/gyrotrack.toml
PY ?= python3

.PHONY: run test signoff tables clean pydeps extract

# The Python packages that the project's scripts import (from PyPI).
pydeps:
	$(PY) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib gdstk klayout

run: pydeps extract
	signoff sim $(CONFIG) clock --corner tt
	$(PY) tools/plot_wake.py build/signoff/gyrotrack.sim.clock/spec/clock/tt/clock.dat build/plots/wake_tt.png

test: pydeps
	$(PY) -m pytest -q tests

extract: lef
	signoff extract signoff/gt_core.toml gt_core
	signoff extract signoff/gyrotrack_macro.toml gyrotrack gt_canary gt_buffer gt_oscout

signoff: extract
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

-include tools/tables.mk
-include layout/layout.mk
-include tools/crossings.mk
-include rtl/logic.mk
-include flow/flow.mk
-include tools/plots.mk
tables: pydeps

clean:
	rm -rf build

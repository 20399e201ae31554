# layout: each block's GDS from its gdstk script, the whole IP (gyrotrack) from layout/gyrotrack.py,
# which places the four blocks and routes them; its LEF written by Magic from that GDS
PY ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout lef implants

layout:
	$(PY) -m pip install --quiet --disable-pip-version-check gdstk
	$(PY) layout/gt_core.py
	$(PY) layout/gt_canary.py
	$(PY) layout/gt_buffer.py
	$(PY) layout/gt_oscout.py
	$(PY) layout/gyrotrack.py

# nsd.5a and psd.5a, implant around diffusion and tap, which the sign-off's KLayout deck does not
# hold: each block's GDS and the whole IP's (tools/implants.py); any miss stops the build
GDS := gt_core gt_canary gt_buffer gt_oscout gyrotrack
implants: layout
	$(PY) -m pip install --quiet --disable-pip-version-check klayout
	$(PY) tools/implants.py $(GDS:%=build/gds/%.gds)

# the macro's abstract: pins from the top cell's pin shapes (met3, 70/16), every layer under
# them hidden as obstruction (-hide)
lef: layout implants
	@mkdir -p build/lef
	@rm -f build/lef/gyrotrack.lef
	cd build/lef && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/lef.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; echo "lef: magic failed" >&2; exit 1; }
	@test -s build/lef/gyrotrack.lef || { echo "lef: magic wrote no build/lef/gyrotrack.lef" >&2; exit 1; }

# layout: the gt_core GDS (build/gds/gt_core.gds) from its gdstk script
PY ?= python3

.PHONY: layout

layout:
	$(PY) -m pip install --quiet --disable-pip-version-check gdstk
	$(PY) layout/gt_core.py

# make plots: the datasheet's plots from simulations that tools/plots.py runs, two ngspice runs at
# a time, into doc/plots/ with one caption line a plot in doc/plots/README.md (outside CI)
PY ?= python3
PLOTS_VALUES ?= build/signoff/gyrotrack/spec/values.csv

.PHONY: plots

plots: pydeps extract
	$(PY) tools/plots.py --values $(PLOTS_VALUES)

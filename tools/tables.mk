# Sizing tables (included by the top Makefile): gm/ID and subthreshold current of nfet_01v8 and
# pfet_01v8, the current-starved stage's delay against its current, and the plain inverter's FO4
# delay and input capacitance.  CSVs, decks and logs go to $(TABLES_DIR); the sizing plots are
# regenerated into doc/plots/sizing_*.png.  About half a CPU-minute; two ngspice runs at a time.
TABLES_DIR ?= build/tables

.PHONY: tables
tables:
	python3 tools/sweep_devices.py $(TABLES_DIR)

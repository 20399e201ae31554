# Plots

What each plot shows and the run it came from; `make plots` rewrites the lines of the plots it makes (tools/plots.py).

- `layout_gt_core.png`: gt_core as drawn, build/gds/gt_core.gds of 2026-12-21 19:58 UTC (sha256 bd66158743e6; cells and layout script as committed in 9524e1a: the start preset gt_start as the core's sixth region, at the right end, with its VRUN clamp), drawn layers only, rendered by KLayout (`$PYTHON_EXE tools/plot_layout.py`): bounding box -0.50 .. 285.76 x -70.84 .. 38.08 um (2026-12-21 20:24 UTC)
- `layout_gt_buffer.png`: gt_buffer as drawn, build/gds/gt_buffer.gds of 2026-12-21 23:38 UTC (sha256 4eb93b05e5b6; layout/gt_buffer.py), drawn layers only, rendered by KLayout (`$PYTHON_EXE tools/plot_layout.py build/gds/gt_buffer.gds doc/plots/layout_gt_buffer.png 900`): bounding box 0 .. 15.39 x 0 .. 10.00 um (2026-12-21 23:38 UTC)
- `layout_gt_oscout.png`: gt_oscout as drawn, build/gds/gt_oscout.gds of 2026-12-21 23:38 UTC (sha256 7e796d661082; layout/gt_oscout.py), drawn layers only, rendered by KLayout (`$PYTHON_EXE tools/plot_layout.py build/gds/gt_oscout.gds doc/plots/layout_gt_oscout.png 300`): bounding box 0 .. 4.57 x 0 .. 10.00 um (2026-12-21 23:38 UTC)
- `layout_gyrotrack.png`: the whole IP as one macro, build/gds/gyrotrack.gds of 2026-12-22 00:11 UTC (layout scripts as committed in 5541ccf), drawn layers only, rendered by KLayout (`$PYTHON_EXE tools/plot_layout.py build/gds/gyrotrack.gds doc/plots/layout_gyrotrack.png 1800`): bounding box -8.50 .. 275.74 x -70.84 .. 45.50 um (2026-12-22 00:11 UTC)
- `mismatch_ss_cold.png`: ratio_trimmed and ratio_untrimmed of the mismatch bench's 40 samples at ss_cold (block runs of the boost, discharge and VCO with the drawn core's extracted capacitance, fed to the balance model), read from build/signoff/gyrotrack/spec/values.csv of 2026-12-21 04:57 UTC and its spec/mismatch/ss_cold_sample_*/command.log: trimmed 7.332 .. 7.672, untrimmed 7.608 .. 7.736 (make plots, 2026-12-21 05:27 UTC)
- `ratio_fosc.png`: fVCO/fOSC against the canary frequency, extracted core (build/extracted/gt_core.spice of 2026-12-21 04:25 UTC, sha256 a264a9c50400) with gt_buffer into 150 fF, OSC from a source through 1 kOhm (benches/plots/ratio.sp), at each corner's trim code; each point the mean over the last 12 canary cycles of a run that started near balance and whose mean moved by at most 0.5% from the 12 before: tt code 5: 1000 kHz 7.394, 562 kHz 7.850, 316 kHz 8.335, 178 kHz 8.997, 100 kHz 9.766 (100 kHz over 1 MHz +32.1%); ss_cold code 13: 1000 kHz 7.576, 562 kHz 8.035, 316 kHz 8.584, 178 kHz 9.194, 100 kHz 9.942 (100 kHz over 1 MHz +31.2%); ff_hot code 2: 1000 kHz 7.716, 562 kHz 8.268, 316 kHz 8.994, 178 kHz 9.858, 100 kHz 11.137 (100 kHz over 1 MHz +44.3%) (make plots, 2026-12-21 05:27 UTC)
- `vco_vctrl.png`: fVCO against the VCTRL pin voltage, gt_vco schematic (cells/gt_vco.spice) loaded by gt_discharge, gt_buffer into 150 fF and the vco bench's wire estimates, VCTRL from a source through 10 kOhm (benches/plots/vco_curve.sp), one run a point: tt: 0.300 V 0.0967 MHz .. 1.687 V 219.9 MHz; ss_cold: 0.350 V 0.123 MHz .. 1.457 V 105 MHz; ff_hot: 0.250 V 0.128 MHz .. 1.812 V 322.8 MHz (make plots, 2026-12-21 03:48 UTC)
- `wake_tt.png`: VCTRL and fVCO per canary cycle after WAKE (at 1 us) at tt, code 5, 1 MHz canary, with the start-up assist: the clock bench's run in `.ci/run` on a fresh clone at 581e2f8 (build/signoff/gyrotrack/spec/clock/tt/clock.dat of 2026-12-21 13:52 UTC; the whole generator, gt_core from its extraction, canary, buffer and test output schematic; IREF corrected in the run at 5, 9 and 13 us), drawn by `python3 tools/plot_wake.py`: ratio over the last 10 canary cycles 7.3798 (2026-12-21 14:02 UTC)
- `start_tt.png`: VCTRL and fVCO per canary cycle (over its final value) after a cold wake at 1 MHz and at 100 kHz, against canary cycles from the wake edge, tt, code 5, with the start preset gt_start: the wake bench's two runs (`signoff sim signoff/gyrotrack.toml wake --corner tt` at b8b9f32, 2026-12-21 20:00 UTC; extracted core; the 1 MHz cold wake is the one after the bench's 2 us sleep), drawn by `python3 tools/plot_start.py`: final 7.35 MHz and 0.97 MHz, within 10% after 11.1 us (1 MHz) and 10.9 canary cycles (100 kHz), no cycle above 1.007 of its final value

# gyrotrack

gyrotrack is analog IP on SKY130: the switching-clock generator of an on-chip switched-capacitor
converter in a millimetre-scale, duty-cycled sensor node. When the bus wakes the node it runs the
converter clock CLK at a trimmed 7.5 times a canary ring oscillator that replicates the
processor clock, and raises that multiple as the canary slows. It does so by canary-synchronized
V_CTRL boosting used as a charge-balance frequency-locked loop: each canary cycle shares charge
from C_UP (precharged to VDD) onto C_CTRL, each VCO cycle removes C_DN x VCTRL from it, and a
2 nA pull-up adds a little more. At balance

    fVCO / fOSC = (C_UP / C_DN) (VDD - VCTRL) / VCTRL + I_UP / (fOSC C_DN VCTRL)

with the VCO's starving NMOS in subthreshold, so a slower canary settles VCTRL lower and the
ratio grows. C_UP is 10 cap_mim_m3_1 units plus a 4-bit binary array of the same unit (TRIM3..0),
C_DN is 6 units: C_UP/C_DN spans 1.67 to 4.17. The whole IP is drawn as one macro, gyrotrack,
282 x 114 um (layout/gyrotrack.py): the loop core gt_core (boost cell, discharge cell, VCO and
start preset), the canary, the output buffer and the test-clock gate, each drawn by its own gdstk
script, placed and routed in one top cell with every port on a met3 pin at its edge; Magic writes
its LEF. Every whole-generator bench simulates the macro's extraction, and a behavioural model
(rtl/gyrotrack_beh.sv) stands in for it in the digital side's simulations.
A start-up preset (gt_start) lifts VCTRL from a cold sleep to a few tens of mV under the balance
of the canary rate in use, set by the same IREF that sets the canary, so the clock comes within
10% of its final rate in a dozen canary cycles at 100 kHz as at 1 MHz without running past it,
and a WAKE glitch or a supply ramp leaves nothing armed; asleep the IP opens its reference pins
and every node rests at a rail. A production test mode in SystemVerilog (gt_testmode) counts CLK
over 64 canary cycles and shifts the count out, so that a tester can pick the trim code at the
supply and temperature of use; a Python model of the balance, fed from block runs at each corner,
predicts the ratio at 1 MHz and 100 kHz, the mismatch spread after trim and an estimate of period
jitter.

## Block diagram

Everything above the test mode is the macro gyrotrack, drawn and extracted as one layout
(doc/plots/layout_gyrotrack.png); the test mode is logic on the digital side.

```
 IREF ─►┌───────────┐ OSC  ┌──────────────────────── gt_core ──────────────────────┐
 WAKE ─►│ gt_canary │──┬──►│ gt_boost: φ1 MP1 VDD→X ; φ2 TG X→VCTRL                │
        │ 11-stage  │  │   │   C_UP = (10+TRIM)·Cu   C_CTRL 19.4 pF                │
        │ starved   │  │   │   I_UP = IUPREF/5 ≈ 2 nA; VCTRL reset while VRUN=0     │
        │ IREF open │  │   │   stop pull-up on VCTRL while WAKE=0 and VRUN=1        │
        │ asleep    │  │   │   IUPREF open asleep; phases from OSC alone            │
        │           │ IBP  │ gt_start: replica of the VCO starver against IREF/4   │
        │ pmos bias ├──┼──►│   lifts VCTRL to 20..40 mV under balance, any rate    │
        └───────────┘  │   │                                                       │
 TRIM[3:0] ────────────┼──►│ gt_discharge: φa MN3 Y→VCTRL ; φb MN4 Y→VSS           │
 IUPREF ───────────────┼──►│   C_DN = 6 Cu; C_UP and C_DN units in one             │
                       │   │   common-centroid array with a dummy ring             │
                       │   │ gt_vco: 5-stage ring starved both sides from VCTRL,   │
                       │   │   Schmitt restore, glitch-free WAKE latch             ├─► VCO
 TEST ─►┌───────────┐  │   └───────────────────────────────────────────────────────┘
        │ gt_oscout │◄─┘                 VCO ─► gt_buffer (4 stages, taper ~3.4) ─► CLK (150 fF)
        └───────────┘─► OSCT (canary clock for production test, low unless TEST)
                          │                                                   │
 RST_N START LOAD SCK ─► ┌┴───────────────────────────────────────────────────┴┐
                         │ gt_testmode (SystemVerilog, sky130hd): counts CLK    │─► SDO
                         │ over 64 OSCT cycles, 11 bits + VALID + OVERFLOW       │
                         └──────────────────────────────────────────────────────┘
```

## Results

Figures from `bash .ci/run` on fresh clones of main with an empty HOME on the present layout,
whose row taps were redrawn at 9283122 (nsd.5a, psd.5a): at 98a9740 (2026-12-25 from 01:28 UTC)
every row but the wake bench's, which reached its 45-minute time-out at tt and ff_hot; those rows
from the run at 28c2cfd (2026-12-24 from 23:46 UTC; run times under "CPU time of each bench"),
whose netlists and wake bench are the same and whose other figures are equal, but for the trim
bench, which stopped at tt there (design notes, whole generator 22). In those runs
`signoff run signoff/gt_core.toml` and `signoff run signoff/gyrotrack_macro.toml` ended SIGNOFF
PASS, and `signoff run signoff/gyrotrack.toml` SIGNOFF FAIL on the errors named, with
wake_min_pulse, which is on signoff/pending, its only row out of its limits. The figures before
the redraw, from the run at 165242e, are in the datasheet where it names that run; on the
redrawn layout, whose wire capacitances moved by under 0.4%, supply_current read 9.73 uA against
9.47, the narrowest pulses moved by up to 0.8 points and the settle time at tt by one canary
cycle (8.31 to 9.31 us). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, passives high),
ff_hot (ff, 1.98 V, 70 C, passives low). Every whole-generator bench finds its corner's trim code in its own run, as a tester would (two steps from code 5), and
measures there: codes 5 / 13 / 2. Sources:

- **extracted**: the whole IP as drawn: the macro's matched extraction (flat, capacitance only,
  Magic), the canary calibrated to its rate on the canary's own extraction;
- **core alone**: the extracted gt_core with OSC from a 1 MHz source through 1 kOhm, IBP from a
  bench pmos diode at the drawn canary's 1 MHz IREF, and the buffer's extraction into 150 fF (core
  bench; the model bench's transistor run);
- **schematic**: the vco bench, which keeps gt_vco's own netlist, as the specification's VCO row
  sets it (its buffer load is the buffer's extraction);
- **model**: model/gyrotrack_model.py fed from block runs at the corner, back-annotated with every
  capacitor of the extracted core (model bench);
- **mismatch bench**: the same model fed from block runs of one mismatch sample each, 40 fixed
  seeds at ss_cold.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| ratio_1mhz: fVCO/fOSC at 1 MHz, own code | 6.75 .. 8.25 | 7.359 | 7.598 | 7.700 | extracted (trim) | met |
| ratio_rise: 100 kHz over 1 MHz, same code | 10 .. 60 % | 31.7 % | | | extracted (trim) | met |
| wake_settle: within 10% of final after a cold wake | <= 100 us | 9.31 us | 9.55 us | 11.13 us | extracted (wake) | met |
| loop_stability: overshoot after 1 MHz -> 500 kHz | <= 20 % | 0.04 % | 0.62 % | 0.86 % | extracted (wake) | met |
| mismatch_yield: held after own trim, 40 seeds | >= 0.975 | | 1.000 | | mismatch bench | met |
| untrimmed_spread (reported): sigma/mean | - | | 0.40% | | mismatch bench | reported |
| vco_low: f at VCTRL = 0 | <= 100 kHz | 1e+04 Hz | 1e+04 Hz | 1e+04 Hz | schematic (vco) | met |
| vco_high: f at VCTRL = VDD | >= 10 MHz | 2.200e+08 Hz | 1.049e+08 Hz | 3.245e+08 Hz | schematic (vco) | met |
| supply_current: VDD pin, 1 MHz canary, trimmed | <= 12 uA | 9.73 uA | | | extracted (clock) | met |
| model_agreement: model against transistors, same code | <= 5 % | 0.79 % | 1.26 % | 0.95 % | model / core alone (model) | met |
| clock_tt: ratio at the default code 5 | 6.75 .. 8.25 | 7.335 | | | extracted (clock) | met |
| clock_duty: CLK duty into 150 fF, trimmed | 40 .. 60 % | 48.6 % | 45.3 % | 44.7 % | extracted (clock) | met |
| sleep_current (stretch): VDD pin asleep | <= 50 nA | 0.406 nA | | | extracted (sleep) | met (stretch) |
| jitter (stretch): period jitter, estimate from .noise | reported | 248 ps | 252 ps | 234 ps | model (.noise estimate) | reported |
| core_area (stretch) | reported | 29574 um2 | | | layout | reported |
| logic_bench: test-mode bench failures | 0 | 0 | | | RTL (Icarus) | met |
| logic_checks | >= 10 | 162 | | | RTL (Icarus) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL (Icarus) | met |
| flow_violations: routed test mode | 0 | 0 | | | ORFS sky130hd | met |
| flow_slack_slow | >= 0 ns | 1.085 ns | | | OpenSTA, routed | met |
| flow_slack_fast | >= 0 ns | 0.217 ns | | | OpenSTA, routed | met |
| flow_derate | >= 5 % | 5 % | | | OpenSTA | met |
| sleep_stop (project row, R4) | <= 1000 ns | 466 ns | 764 ns | 430 ns | extracted (sleep) | met |
| sleep_early_stop (project row) | <= 15 us | 3.92 us | 11.23 us | 2.04 us | extracted (sleep) | met |
| sleep_total (project row): every pin asleep | <= 50 nA | 0.412 nA | 0.401 nA | 4.491 nA | extracted (sleep) | met |
| wake_fast (project row): settle from a cold sleep, 1 MHz | <= 20 us | 9.31 us | 9.55 us | 11.13 us | extracted (wake) | met |
| wake_slow (project row, R17): settle from a cold sleep, 100 kHz | <= 20 cycles | 9.1 | 8.3 | 10.9 | extracted (wake) | met |
| wake_peak (project row, R17/R18): largest per-cycle fVCO over final, 1 MHz and 100 kHz | <= 1.2 | 1.008 | 1.007 | 1.006 | extracted (wake) | met |
| wake_runt (project row, R17): narrowest CLK pulse after a cold wake | >= 30 % | 40.1 % | 35.8 % | 38.7 % | extracted (wake) | met |
| wake_min_pulse (project row): narrowest CLK pulse after a cold wake, 1 MHz | >= 40 % | 40.9 % | 37.2 % | 38.7 % | extracted (wake) | pending (signoff/pending) |
| glitch_peak (project row, R19): WAKE low 3, 10, 20 ns | <= 1.2 | 0.956 | 1.006 | 0.994 | extracted (wake, glitch deck) | met |
| glitch_runt (project row, R19) | >= 30 % | 44.7 % | 37.8 % | 40.2 % | extracted (wake, glitch deck) | met |
| powerup_settle (project row, R20): VDD from 0 in 10 us, WAKE high | <= 30 us | 7.08 us | 8.67 us | 8.71 us | extracted (sleep) | met |
| powerup_runt (project row, R20) | >= 30 % | 41.2 % | 37.1 % | 38.8 % | extracted (sleep) | met |
| testmode_count (project row) | <= 1 count | 0.26 | | | extracted + RTL in d_cosim (testmode) | met |
| model_rise (project row) | 10 .. 60 % | 32.8 % | | | model | met |
| core_ratio (project row, gt_core.toml) | 6.75 .. 8.25 | 7.340 | 7.590 | 7.664 | core alone | met |
| core_settled (project row, gt_core.toml): last 10 cycles against the 10 before | <= 0.5 % | 0.119 % | 0.065 % | 0.250 % | core alone | met |
| macro_ratio (project row, gyrotrack_macro.toml): fCLK/fOSC of the drawn macro, 1 MHz set in the run, own code | 6.75 .. 8.25 | 7.355 | 7.602 | 7.682 | extracted (macro) | met |
| macro_settled (project row, gyrotrack_macro.toml): last 10 cycles against the 10 before | <= 0.5 % | 0.106 % | 0.018 % | 0.168 % | extracted (macro) | met |
| macro area (reported) | - | 32271 um2 | | | layout (gyrotrack_macro.toml) | reported |
| beh_failures (project row): behavioural view against the transistor figures | 0 | 0 | | | behavioural model (Icarus) | met |

The CLK edge into 150 fF over the clock bench's last canary cycles, where a tighter tolerance
resolves it (design notes, set-up 6): rise 0.096 / 0.170 / 0.078 ns, fall 0.064 / 0.090 / 0.057
ns. The narrowest CLK pulse misses 40% of the settled period at ss_cold and ff_hot in steady state,
not during the start: the technique's boost ripple on a loop duty of 45..46% (pending, three
attempts recorded). glitch_peak under 1 (0.956 at tt) marks a dip: over the 7 us after each
glitch no canary cycle runs as fast as the settled clock, and after the 20 ns glitch the fastest
runs at 0.862 / 0.963 / 0.720 of it (the wake bench's glitch20_peak): a glitch of 10 ns or more in
OSC's low phase stops the canary through its sleep gate, that canary cycle lasts about two periods
while the VCO discharges VCTRL, and the loop climbs back over about 7 cycles. No row bounds a dip
(signoff/pending, glitch_dip). The planted faults, all caught in both runs: the VCO's starving NMOS at a tenth of its width
(core_ratio, gt_core.toml) and one VCTRL via left out of the layout (LVS, gt_core.toml); the I_UP
mirror's output drawn at the starver's length (model_rise) and a 63-cycle test window
(logic_bench), gyrotrack.toml; the macro's OSC column left without its via onto the core (LVS,
gyrotrack_macro.toml).
doc/datasheet.md is the reference manual (pins, the test mode's frame and sequence, the model, the
trim table, curves); doc/design_review.rst holds each review finding with its covering test and
result.

![VCTRL and fVCO after a cold wake at 1 MHz and 100 kHz](doc/plots/start_tt.png)

## Use

Two commands do all the set-up and the work (needs the tools below):

    make run     # the main job: draws and extracts the macro, runs the whole IP at typical
                 # (clock bench), prints the ratio and writes build/plots/wake_tt.png
    make test    # the project's own tests (measurement code, model and its bench logic, mismatch
                 # bench logic, trim search, test-mode bench decoding, flow report, plots, sweeps)

Other targets: `make layout` (each block's GDS and the macro's, build/gds/gyrotrack.gds, from the
scripts in layout/), `make lef` (the macro's abstract, build/lef/gyrotrack.lef, written by Magic),
`make extract` (the matched extractions, build/extracted/*.spice: the macro's is what the
whole-generator benches simulate), `python3 tools/lef_pins.py` (the datasheet's pin table from the
LEF),
`make signoff` (every configuration in signoff/, as CI does), `make logic_tb`, `make logic_reset`
and `make flow` (the test mode's bench, reset test and OpenROAD flow), `make plots` (the
datasheet's curves, doc/plots/, outside CI), `make crossings` (each block's bench at the crossings
of the specification's ranges, outside CI; doc/crossings.md), `make tables` (the gm/ID and delay
sweeps the blocks are sized from, doc/plots/sizing_*.png).
`make beh_tb`: the behavioural view of the whole IP for the digital side's simulations
(rtl/gyrotrack_beh.sv, canary period as parameter T_OSC_NS) in its self-checking bench against the
transistor figures (datasheet, "Behavioural view"); `python3 tools/beh_table.py` regenerates its
figures from the datasheet.

**Sign-off.** The project's sign-off is the `signoff` command installed on the machine
(`signoff help`); the project needs it, and writes no check of its own for what it judges. CI
(`bash .ci/run`) runs `make test`, `make extract`, prints signoff/pending, then `signoff run` on
signoff/gt_core.toml (the drawn core: DRC, LVS, extraction, its own rows, kind analog),
signoff/gyrotrack.toml (every row of the specification, kind models, on the macro's extraction,
with the planted faults) and signoff/gyrotrack_macro.toml (the macro and each block's drawing: DRC
in both decks, LVS, extraction, the LEF, its own rows, kind analog); the last line of each is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean
that every failure stands on signoff/pending, the list of what is not met or not built yet.
Two rules of the kit that the sign-off's KLayout deck does not hold, nsd.5a and psd.5a (nsdm and
psdm 0.125 um around diffusion and tap, but across a butting edge), are checked by
tools/implants.py on every block's GDS and the whole IP's in `make extract`, so in CI before the
sign-off; a miss stops it. `make test` plants a tap drawn flush with its implant
(tests/faults/implant_flush_tap.patch, on a copy of layout/) and expects two misses in gt_buffer.

Tools: `signoff`, ngspice 45 (with its d_cosim Icarus shim), Magic and netgen (through signoff),
the SKY130 kit under `$PDK_ROOT` (sky130A), Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), KLayout (the flow's DRC;
its Python module under `$PYTHON_EXE` for the layout picture), GNU make and patch, Python 3; the
make targets install the Python packages the project imports (numpy, matplotlib, pytest, gdstk,
klayout) with pip first.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: gt_canary, gt_boost, gt_discharge, gt_vco, gt_start, gt_buffer, gt_oscout; gt_core (the drawn core's schematic) and gyrotrack (the top) |
| layout/ | the gdstk scripts (devices and nets read from the schematic files, placement and tracks fixed in each script): gt_core.py, gt_canary.py, gt_buffer.py, gt_oscout.py, and gyrotrack.py, the macro (places the four, routes them, pins); prims.py, the drawing primitives they share; lef.tcl (Magic's LEF); layout.mk |
| rtl/ | gt_testmode.sv, the production test mode; gyrotrack_beh.sv, the behavioural view of the whole IP, with gyrotrack_beh_table.svh (generated by tools/beh_table.py); logic.mk (logic_tb, logic_reset, beh_tb) |
| flow/ | the test mode through ORFS sky130hd: config.mk, corners.mk, constraint.sdc, sta.tcl (slack at each corner alone under a 5% derate), flow_report.py, flow.mk |
| model/ | gyrotrack_model.py: the charge balance (C_UP, C_DN, V_CTRL, I_UP), the code choice and the period jitter conversion, with block results as its parameters |
| benches/ | plain ngspice decks (vco, clock, sleep, core, macro, canary, buffer), their fixture and post scripts, and ctl/ the control-language snippets they include (vectors, IREF calibration runs, an IREF correction inside a run, the tester's trim step); the command benches trim, wake (its figures in wake_post.py), mismatch, model and testmode, the block decks they share (blocks.py) and the measurement code (measure.py); logic/ the test mode's benches; plots/ the decks of make plots |
| signoff/ | gyrotrack.toml, gt_core.toml and gyrotrack_macro.toml (the configurations), gyrotrack.limits.toml (the locked specification rows, copied unchanged), pending |
| crossings/ | crossings.toml: the block benches at the crossings (outside CI) |
| tools/ | header.py, sweep_devices.py (sizing tables), plots.py with plot_wake.py and plot_layout.py (make plots), plot_start.py (the cold wakes at 1 MHz and 100 kHz), crossings.mk and crossings_table.py, cpu_table.py (each bench run's time, printed by CI), beh_table.py (the behavioural view's figures from the datasheet), lef_pins.py (the datasheet's pin table from the macro's LEF), implants.py (nsd.5a and psd.5a on the drawn GDS) |
| tests/ | pytest tests of the project's own code; tests/cases/ inputs written here; tests/faults/ the planted faults |
| doc/ | datasheet.md (reference manual), design_review.rst (review findings, their tests and results; the planted faults), design_notes.md (failures met), crossings.md, plots/ |

## CPU time of each bench

Time of each run in `bash .ci/run` on a fresh clone at 165242e, as CI printed it
(tools/cpu_table.py: the wall time of each run's folder, one ngspice thread a run and up to eight
runs at once on eight cores, so about the run's CPU time), against each bench's time-out
(`minutes` in the configuration, at least twice the run). Every whole-generator bench simulates
the macro's extraction; macro is signoff/gyrotrack_macro.toml's own bench:

| bench | tt | ss_cold | ff_hot | time-out |
|---|---|---|---|---|
| beh | 0.0 min | - | - | 5 min |
| clock | 3.3 min | 3.0 min | 3.4 min | 20 min |
| core | 1.3 min | 1.3 min | 1.3 min | 15 min |
| flow | 1.6 min | - | - | 30 min |
| logic_reset | 0.0 min | - | - | 5 min |
| logic_tb | 0.0 min | - | - | 5 min |
| macro | 1.9 min | 1.7 min | 1.9 min | 15 min |
| mismatch | - | 23.3 min (40 runs) | - | 8 min a run |
| model | 2.0 min | 2.0 min | 2.1 min | 12 min |
| sleep | 4.8 min | 4.4 min | 5.1 min | 30 min |
| testmode | 11.3 min | - | - | 50 min |
| trim | 6.3 min | 3.5 min | 4.0 min | 30 min |
| vco | 0.1 min | 0.1 min | 0.2 min | 30 min |
| wake | 12.0 min | 11.8 min | 12.2 min | 45 min |

The whole `.ci/run` took 30.3 minutes of wall time and 133.0 CPU-minutes (user + sys of the
script and its children, bash's `times`: 131m25s + 1m33s), against 45 minutes and 180 CPU-minutes
on eight cores.

A later fresh-clone run at bb8cb9c (documents changed only), on a machine where the core bench at
tt run alone (`signoff sim signoff/gt_core.toml core --corner tt`) took 3.5 minutes against 1.3 in
the run above, gave every figure equal and the same verdicts but took 104.3 minutes of wall time
and 433.1 CPU-minutes (430m01s + 3m08s), over that budget; its testmode run took 49.9 minutes
against the 50-minute time-out. Simulated time has not been cut for it.

On the same kind of machine the fresh-clone runs on the present layout took 83.5 minutes and
420.6 CPU-minutes (417m36s + 3m00s) at 28c2cfd, and 94.9 minutes and 440.9 CPU-minutes
(437m38s + 3m14s) at 98a9740, both over the budget. Their wake runs took 39.0 / 41.1 / 41.9
minutes at 28c2cfd; at 98a9740, with a separate clock bench run beside the CI for its first 10
minutes, the wake runs at tt and ff_hot reached the 45-minute time-out and the one at ss_cold took
44.7 minutes. A third run at 98a9740, from 03:03 UTC with nothing beside it, ran the wake bench
from 03:12: tt and ss_cold ended at 03:56 (44 minutes, figures equal), and ff_hot was stopped at
the 45-minute time-out. Simulated time has not been cut for it, and no time-out was raised.

A fresh-clone run at 638951a (documents changed only since 98a9740), on the same kind of machine
with nothing beside it, ended with exit 0 in 69.8 minutes and 312.0 CPU-minutes (309m25s + 2m35s),
still over the budget: SIGNOFF PASS gt_core, SIGNOFF OPEN gyrotrack (wake_min_pulse, on
signoff/pending), SIGNOFF PASS gyrotrack_macro, every figure equal to the results table above. Its
wake runs took 29.9 / 29.4 / 30.5 minutes, its testmode run 29.0 minutes and its 40 mismatch runs
50.5 minutes. A second fresh-clone run, at 654e9bf (this paragraph added), ended with exit 0 in
73.7 minutes and 345.5 CPU-minutes (342m48s + 2m44s), with the same verdicts and every figure
equal. The project's CI at landing passed on 638951a in 5244 s; its output is not kept here. The
overrun stands in signoff/pending as ci_cpu_time.

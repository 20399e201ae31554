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
C_DN is 6 units: C_UP/C_DN spans 1.67 to 4.17. The boost cell, discharge cell and VCO are drawn
as one core (gt_core) by a gdstk script; every whole-generator bench simulates its extraction.
A production test mode in SystemVerilog (gt_testmode) counts CLK over 64 canary cycles and shifts
the count out, so that a tester can pick the trim code; a Python model of the balance, fed from
block runs at each corner, predicts the ratio at 1 MHz and 100 kHz, the mismatch spread after trim
and an estimate of period jitter.

## Block diagram

```
 IREF ─►┌───────────┐ OSC  ┌──────────────── gt_core (drawn, extracted) ───────────┐
 WAKE ─►│ gt_canary │──┬──►│ gt_boost: φ1 MP1 VDD→X ; φ2 TG X→VCTRL                │
        │ 11-stage  │  │   │   C_UP = (10+TRIM)·Cu   C_CTRL 19.4 pF                │
        │ starved   │  │   │   I_UP = IUPREF/5 ≈ 2 nA; VCTRL reset while VRUN=0     │
        └───────────┘  │   │   stop pull-up on VCTRL while WAKE=0 and VRUN=1        │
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

From `signoff run signoff/gyrotrack.toml` at commit 39637b8 (2026-12-21, 04:36 to 05:00 UTC,
SIGNOFF PASS: 22 of 22 specification items, 3 of 3 planted faults) and `signoff run
signoff/gt_core.toml` at 38e13ba (05:04 UTC, SIGNOFF PASS: DRC in KLayout's and Magic's decks,
LVS, extraction, the core row, the planted layout fault). Corners: tt (1.8 V, 27 C), ss_cold (ss,
1.5 V, 0 C, passives high), ff_hot (ff, 1.98 V, 70 C, passives low). Source of each figure:

- **extracted**: the whole generator with gt_core from its matched extraction (C only, Magic) and
  the canary, buffer and test output as hand-written netlists (signoff labels these rows
  "schematic" because those three blocks have no layout);
- **core alone**: the extracted gt_core with OSC from a 1 MHz source through 1 kOhm and the buffer
  into 150 fF. The model bench uses it in place of the whole generator: at tt, code 5, it gave
  7.396 against the whole generator's 7.390 (trim bench), 0.08% apart;
- **schematic**: the vco bench, which keeps gt_vco's own netlist;
- **model**: model/gyrotrack_model.py fed from block runs at the corner, back-annotated with every
  capacitor of the extracted core (model bench);
- **mismatch bench**: the same model fed from block runs of one mismatch sample each (the drawn
  core's capacitance on schematic blocks with their device mismatch), 40 fixed seeds at ss_cold.

| row (specification) | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| ratio_1mhz: fVCO/fOSC at 1 MHz, own code | 6.75 .. 8.25 | 7.390 (code 5) | 7.579 (code 13) | 7.729 (code 2) | extracted (trim) | met |
| ratio_rise: 100 kHz over 1 MHz, same code | 10 .. 60 % | 32.3 % (9.777) | - | - | extracted (trim) | met |
| wake_settle: within 10% of final after wake | <= 100 us | 41.0 us | 51.1 us | 34.9 us | extracted (wake) | met |
| loop_stability: overshoot after 1 MHz -> 500 kHz | <= 20 % | 0.41 % | 0.36 % | 0.51 % | extracted (wake) | met |
| mismatch_yield: held after own trim, 40 seeds | >= 0.975 | - | 40/40 (codes 12 x20, 13 x20; 7.332 .. 7.672) | - | mismatch bench | met |
| untrimmed_spread (reported) | - | - | sigma/mean 0.394 % (code 13) | - | mismatch bench | reported |
| vco_low: f at VCTRL = 0 | <= 100 kHz | <= 10 kHz | <= 10 kHz | <= 10 kHz | schematic (vco) | met |
| vco_high: f at VCTRL = VDD | >= 10 MHz | 220 MHz | 105 MHz | 323 MHz | schematic (vco) | met |
| supply_current: VDD pin, 1 MHz canary, code 5 | <= 12 uA | 9.10 uA | (5.20) | (15.5) | extracted (clock) | met at tt (the row's corner) |
| model_agreement: model against transistors, same code | <= 5 % | 0.84 % (code 5: 7.458 / 7.396) | 1.20 % (13: 7.663 / 7.573) | 1.15 % (1: 7.290 / 7.207) | model / core alone (model) | met |
| clock_tt: ratio at the default code 5 | 6.75 .. 8.25 | 7.400 | (5.231) | (9.504) | extracted (clock) | met at tt (the row's corner) |
| clock_duty: CLK duty into 150 fF | 40 .. 60 % | 48.6 % | 50.0 % | 44.2 % | extracted (clock) | met |
| sleep_current (stretch) | <= 50 nA | 6.38 nA | (0.26) | (1031) | extracted (sleep) | met |
| jitter (stretch): period jitter, estimate from .noise | reported | 253 ps | 245 ps | 239 ps | model (.noise estimate) | reported |
| core_area (stretch) | reported | 24 357 um2 | | | layout | reported |
| logic_bench, logic_checks: test-mode bench | 0 failures, >= 10 checks | 0 of 60 | | | RTL (Icarus) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL (Icarus) | met |
| flow_violations: routed test mode | 0 | 0 (route DRC, antenna, KLayout DRC) | | | ORFS sky130hd | met |
| flow_slack_slow, flow_slack_fast, flow_derate | >= 0 ns, >= 0 ns, >= 5 % | 1.059 ns (ss, 1.44 V, -40 C), 0.210 ns (ff, 1.95 V, -40 C), 5 % | | | OpenSTA on the routed block | met |
| sleep_stop (project row, R4) | <= 1000 ns | 454 ns | 779 ns | 330 ns | extracted (sleep) | met |
| sleep_early_stop (project row) | <= 15 us | 3.33 us | 9.95 us | 1.79 us | extracted (sleep_early) | met |
| testmode_count (project row) | <= 1 count | 0.39 (474 against 473.61) | | | extracted + RTL in d_cosim (testmode) | met |
| model_rise (project row) | 10 .. 60 % | 32.5 % | (31.6) | (46.0) | model | met |
| core_ratio (project row, gt_core.toml) | 6.75 .. 8.25 | 7.396 (code 5) | 7.573 (code 13) | 7.716 (code 2) | core alone | met |

Figures in brackets come from a bench at a corner where the row does not apply. testmode_count
comes from `signoff sim signoff/gyrotrack.toml testmode --corner tt` after its START pulse was
widened to two canary periods (05:30 UTC; 0.40 with one period in the signoff run). model_agreement
comes from `.ci/run` on a fresh clone at 3692606 (06:31..06:51 UTC), after the model bench took
the core bench's own deck for its transistor run: the core alone then reads 7.573 and 7.207 at
ss_cold and ff_hot, as the core bench does, against 7.574 and 7.212 (1.18 and 1.09%) at 39637b8. Jitter is an
estimate from .noise (ngspice has no periodic noise analysis). The four planted faults were caught:
the VCO's starving NMOS at a tenth of its width (clock_tt), the I_UP mirror's output drawn at the
starver's length (model_rise: 69.2% against 10..60%), one VCTRL via left out of the layout (LVS)
and a 63-cycle test window (logic_tb). doc/datasheet.md is the reference manual (pins, the test
mode's frame and sequence, the model, the trim table, curves); doc/design_review.rst holds each
review finding with its covering test and result.

![VCTRL and fVCO after wake](doc/plots/wake_tt.png)

## Use

Two commands do all the set-up and the work (needs the tools below):

    make run     # the main job: draws and extracts the core, runs the whole generator at typical
                 # (clock bench), prints the ratio and writes build/plots/wake_tt.png
    make test    # the project's own tests (measurement code, model and its bench logic, mismatch
                 # bench logic, trim search, test-mode bench decoding, flow report, plots, sweeps)

Other targets: `make layout` (build/gds/gt_core.gds from layout/gt_core.py), `make extract` (its
matched extraction, build/extracted/gt_core.spice, which the whole-generator benches simulate),
`make signoff` (every configuration in signoff/, as CI does), `make logic_tb`, `make logic_reset`
and `make flow` (the test mode's bench, reset test and OpenROAD flow), `make plots` (the
datasheet's curves, doc/plots/, outside CI), `make crossings` (each block's bench at the crossings
of the specification's ranges, outside CI; doc/crossings.md), `make tables` (the gm/ID and delay
sweeps the blocks are sized from, doc/plots/sizing_*.png).

**Sign-off.** The project's sign-off is the `signoff` command installed on the machine
(`signoff help`); the project needs it, and writes no check of its own for what it judges. CI
(`bash .ci/run`) runs `make test`, `make extract`, prints signoff/pending, then `signoff run` on
signoff/gyrotrack.toml (every row of the specification, kind models, with the planted faults) and
on signoff/gt_core.toml (the drawn core: DRC, LVS, extraction, its own row, kind analog); the last
line of each is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean
that every failure stands on signoff/pending, the list of what is not met or not built yet.

Tools: `signoff`, ngspice 45 (with its d_cosim Icarus shim), Magic and netgen (through signoff),
the SKY130 kit under `$PDK_ROOT` (sky130A), Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), KLayout (the flow's DRC;
its Python module under `$PYTHON_EXE` for the layout picture), GNU make and patch, Python 3; the
make targets install the Python packages the project imports (numpy, matplotlib, pytest, gdstk)
with pip first.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: gt_canary, gt_boost, gt_discharge, gt_vco, gt_buffer, gt_oscout; gt_core (the drawn core's schematic) and gyrotrack (the top, with estimated wire loads on OSC and VCO) |
| layout/ | gt_core.py, the gdstk script that draws the core (devices and nets read from the four schematic files, placement and tracks fixed in the script); layout.mk |
| rtl/ | gt_testmode.sv, the production test mode; logic.mk (logic_tb, logic_reset) |
| flow/ | the test mode through ORFS sky130hd: config.mk, corners.mk, constraint.sdc, sta.tcl (slack at each corner alone under a 5% derate), flow_report.py, flow.mk |
| model/ | gyrotrack_model.py: the charge balance (C_UP, C_DN, V_CTRL, I_UP), the code choice and the period jitter conversion, with block results as its parameters |
| benches/ | plain ngspice decks (vco, clock, wake, sleep, sleep_early, core, canary, buffer), their fixture and post scripts; the command benches trim, mismatch, model and testmode, the block decks they share (blocks.py) and the measurement code (measure.py); logic/ the test mode's benches; plots/ the decks of make plots |
| signoff/ | gyrotrack.toml and gt_core.toml (the configurations), gyrotrack.limits.toml (the locked specification rows, copied unchanged), pending |
| crossings/ | crossings.toml: the block benches at the crossings (outside CI) |
| tools/ | header.py, sweep_devices.py (sizing tables), plots.py with plot_wake.py and plot_layout.py (make plots), crossings.mk and crossings_table.py |
| tests/ | pytest tests of the project's own code; tests/cases/ inputs written here; tests/faults/ the planted faults |
| doc/ | datasheet.md (reference manual), design_review.rst (review findings, their tests and results; the planted faults), design_notes.md (failures met), crossings.md, plots/ |

## CPU time of each bench

Time of each run in the signoff run of 04:36 UTC (commit 39637b8), one ngspice thread a run and up
to eight runs at once on eight cores (about the CPU time of each run), against the plan's budget
and each bench's time-out (`minutes`, at least twice the run):

| bench | tt | ss_cold | ff_hot | budget (CPU-min a corner) | minutes |
|---|---|---|---|---|---|
| vco | 0.1 min | 0.1 min | 0.1 min | 0.5 | 30 (default) |
| clock (3 calibration runs + 75 us) | 2.7 min | 2.4 min | 2.9 min | 3 | 20 |
| wake (6 calibration runs + 115 us) | 4.5 min | 4.1 min | 4.9 min | 6 | 30 |
| sleep (3 calibration runs + 135 us) | 4.1 min | 3.6 min | 4.5 min | 2 | 25 |
| sleep_early (3 calibration runs + 40 us) | 1.2 min | 1.3 min | 1.2 min | - | 15 |
| trim (canary calibration, 3 codes; at tt + 100 kHz) | 8.2 min | 3.5 min | 4.1 min | 10 | 60 |
| model (block runs, the core alone at 1 MHz, .noise) | 2.1 min | 2.1 min | 2.2 min | 5 | 20 |
| testmode (canary calibration, 137 us with the RTL in d_cosim) | 10.7 min | - | - | - | 30 |
| mismatch (40 samples at ss_cold, every code measured) | - | 30 CPU-min, 0.8 min at most a sample | - | 40 x 1 | 10 a sample |
| logic_tb, logic_reset (Icarus) | seconds | - | - | - | 5 |
| flow (ORFS on two cores, then OpenSTA at each corner) | 2.2 min (131 s wall, 149 s CPU) | - | - | 5 | 30 |
| core (gt_core.toml, the core alone) | 1.2 min | 1.3 min | 1.2 min | 10 | 15 |

The spec group of gyrotrack.toml took 1264 s of wall time and its three faults 155 s (in `.ci/run`
on a fresh clone at 57f0671: 1169 s and 130 s, the whole of CI 30 minutes, the same figures); gt_core.toml
about 2 minutes (DRC, LVS and extraction in seconds). The testmode deck alone took 5.0 minutes
with nothing else running (design notes, test mode 6). Calibrating IREF on the canary alone cut
the trim bench at tt from 22.9 to 11.6 minutes; a larger maximum step with tighter tolerances was
slower than the 2 ns step (doc/design_notes.md, set-up 5).

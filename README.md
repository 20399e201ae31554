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
```

## Results

From `signoff run signoff/gyrotrack.toml` at commit 5ba5c68 (run of 2026-12-21 00:47 UTC, verdict
SIGNOFF OPEN, every failure on signoff/pending) and `signoff run signoff/gt_core.toml` at 6d365f9
(00:59 UTC, SIGNOFF PASS: DRC in KLayout's and Magic's decks, LVS, extraction, the core row, the
planted layout fault), and again, with the same figures to the last digit printed, by `.ci/run` on
a fresh clone at f2ac6ad (01:09 to 01:28 UTC, 19 minutes, exit 0; cells, layout and benches
unchanged since 5ba5c68). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, passives high), ff_hot
(ff, 1.98 V, 70 C, passives low). Source of each figure:

- **extracted**: the whole generator with gt_core from its matched extraction (C only, Magic) and
  the canary, buffer and test output as hand-written netlists (no layout; signoff labels these
  rows "schematic" because those three blocks are schematics);
- **core alone**: the extracted gt_core with OSC from a 1 MHz source through 1 kOhm;
- **schematic**: the VCO bench, which keeps gt_vco's own netlist (its rows are on transistors);
- **mismatch bench**: block mismatch runs of the schematic boost, discharge and VCO fed to the
  balance model (model/gyrotrack_model.py), 40 fixed seeds at ss_cold.

| row (specification) | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| ratio_1mhz: fVCO/fOSC at 1 MHz, own code | 6.75 .. 8.25 | 7.510 (code 5) | 7.344 (code 12) | 7.315 (code 1) | extracted | met |
| ratio_rise: 100 kHz over 1 MHz, same code | 10 .. 60 % | 33.4 % | - | - | extracted | met |
| wake_settle: within 10% of final after wake | <= 100 us | 40.0 us | 51.1 us | 34.9 us | extracted | met |
| loop_stability: overshoot after 1 MHz -> 500 kHz | <= 20 % | 0.63 % | 0.77 % | 1.01 % | extracted | met |
| mismatch_yield: held after own trim | >= 39/40 | - | 40/40 (codes 11 x39, 12 x1) | - | mismatch bench | met |
| untrimmed_spread (reported) | - | - | sigma/mean 0.43 % (code 11) | - | mismatch bench | reported |
| vco_low: f at VCTRL = 0 | <= 100 kHz | <= 10 kHz | <= 10 kHz | <= 10 kHz | schematic | met |
| vco_high: f at VCTRL = VDD | >= 10 MHz | 236 MHz | 105 MHz | 339 MHz | schematic | met |
| supply_current: VDD pin, 1 MHz canary | <= 12 uA | 8.86 uA | (5.15) | (16.8) | extracted | met at tt (the row's corner) |
| clock_tt: ratio at the default code 5 | 6.75 .. 8.25 | 7.505 | (5.300) | (9.673) | extracted | met at tt (the row's corner) |
| clock_duty: CLK duty into 150 fF | 40 .. 60 % | 48.6 % | 49.5 % | 44.2 % | extracted | met |
| model_agreement, jitter | <= 5 % | not built | | | | pending (next step) |
| logic and flow rows | | not built | | | | pending (next step) |
| sleep_current (stretch) | <= 50 nA | 6.63 nA | (0.49) | (1031) | extracted | met |
| core_area (stretch) | reported | 24 891 um2 | | | layout | reported |
| sleep_stop (project row, R4) | <= 1000 ns | 455 ns | 776 ns | 362 ns | extracted | met |
| sleep_early_stop (project row) | <= 15 us | 3.32 us | 9.94 us | 1.79 us | extracted | met |
| core_ratio (project row, gt_core.toml) | 6.75 .. 8.25 | 7.510 (code 5) | 7.335 (code 12) | 7.302 (code 1) | core alone | met |

Figures in brackets come from a bench at a corner where the row does not apply. The trim bench
tried codes 4, 5, 7 at tt (6.995, 7.510, 8.548), 7, 12, 13 at ss_cold (6.001, 7.344, 7.677) and
7, 1, 2 at ff_hot (11.003, 7.315, 8.209): no code was clamped (design review R1). The planted
circuit fault (the VCO's starving NMOS at a tenth of its width, drawn and extracted) and the
planted layout fault (one VCTRL via left out) were both caught.

The drawn core runs below its schematic at the same code (core alone at tt, code 5: 7.510 at VCTRL
0.479 V and 9.26 uA for the core with its buffer, against 7.723 at 0.452 V and 6.49 uA on the
schematic), because its wiring
loads the ring's nodes; the trim takes this up (ss_cold moves from code 11 to 12) and the
whole-generator current stays at 8.86 uA against 12. The mismatch bench simulates the schematic
blocks: its nominal code at ss_cold is 11 against the drawn core's 12, and its spread after trim
(ratio_trimmed 7.37 .. 7.62) is what the row judges. doc/design_notes.md (layout of the core)
has the figures of each layout cut.

![VCTRL and fVCO after wake](doc/plots/wake_tt.png)

## Use

Two commands do all the set-up and the work (needs the tools below):

    make run     # the main job: draws and extracts the core, runs the whole generator at typical
                 # (clock bench), prints the ratio and writes build/plots/wake_tt.png
    make test    # the project's own tests (measurement code, model, mismatch bench logic, trim
                 # search, sleep stop times, crossings table, sweep parsing)

Other targets: `make layout` (build/gds/gt_core.gds from layout/gt_core.py), `make extract` (its
matched extraction, build/extracted/gt_core.spice, which the whole-generator benches simulate),
`make signoff` (every configuration in signoff/, as CI does), `make crossings` (each block's
bench at the crossings of the specification's ranges, outside CI; doc/crossings.md), `make tables`
(the gm/ID and delay sweeps the blocks are sized from, doc/plots/sizing_*.png).

**Sign-off.** The project's sign-off is the `signoff` command installed on the machine
(`signoff help`); the project needs it, and writes no check of its own for what it judges. CI runs
`signoff run` on signoff/gyrotrack.toml (every row of the specification, kind models) and on
signoff/gt_core.toml (the drawn core: DRC, LVS, extraction, its own row, kind analog); the last
line of each is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failure stands on signoff/pending, the list of what is not met or not built yet, which CI prints.

Tools: `signoff`, ngspice 45, Magic and netgen (through signoff), the SKY130 kit under
`$PDK_ROOT` (sky130A), KLayout's Python module (`$PYTHON_EXE`, for the layout picture), GNU make,
Python 3; the make targets install the Python packages the project imports (numpy, matplotlib,
pytest, gdstk) with pip first.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: gt_canary, gt_boost, gt_discharge, gt_vco, gt_buffer, gt_oscout; gt_core (the drawn core's schematic) and gyrotrack (the top, with estimated wire loads on OSC and VCO) |
| layout/ | gt_core.py, the gdstk script that draws the core (devices and nets read from the four schematic files, placement and tracks fixed in the script); layout.mk |
| model/ | gyrotrack_model.py: the charge balance with block results as its parameters |
| benches/ | plain ngspice decks (vco, clock, wake, sleep, sleep_early, core, canary, buffer), their fixture and post scripts, the command benches trim and mismatch, and the measurement code (measure.py) |
| signoff/ | gyrotrack.toml and gt_core.toml (the configurations), gyrotrack.limits.toml (the locked specification rows, copied unchanged), pending |
| crossings/ | crossings.toml: the block benches at the crossings (outside CI) |
| tools/ | header.py, sweep_devices.py (sizing tables), plot_wake.py, plot_layout.py, crossings.mk and crossings_table.py |
| tests/ | pytest tests of the project's own code; tests/cases/ inputs written here; tests/faults/ the planted faults |
| doc/ | datasheet.md, design_review.rst (review findings and their tests), design_notes.md (failures met), crossings.md, plots/ |

## CPU time of each bench

Time of each run in the signoff run of 00:47 UTC (commit 5ba5c68), one ngspice thread a run and up
to eight runs at once on eight cores (about the CPU time of each run), against the plan's budget
and each bench's time-out (`minutes`, at least twice the run):

| bench | tt | ss_cold | ff_hot | budget (CPU-min a corner) | minutes |
|---|---|---|---|---|---|
| vco | 0.2 min | 0.2 min | 0.2 min | 0.5 | 30 (default) |
| clock (3 calibration runs + 75 us) | 3.5 min | 3.1 min | 3.7 min | 3 | 20 |
| wake (6 calibration runs + 115 us) | 6.6 min | 6.1 min | 7.1 min | 6 | 30 |
| sleep (3 calibration runs + 135 us) | 5.1 min | 4.4 min | 5.6 min | 2 | 25 |
| sleep_early (3 calibration runs + 40 us) | 1.6 min | 1.5 min | 1.4 min | - | 15 |
| trim (canary calibration, 3 codes; at tt + 100 kHz) | 11.6 min | 5.3 min | 6.3 min | 10 | 60 |
| mismatch (40 samples at ss_cold) | - | 31 CPU-min, 1.2 min at most a sample | - | 40 x 1 | 10 a sample |
| core (gt_core.toml, the core alone) | 1.8 min | 1.8 min | 1.7 min | 10 | 15 |

The spec group of gyrotrack.toml took 890 s of wall time and its fault 143 s; gt_core.toml took
about 2 minutes (DRC, LVS and extraction in seconds). Calibrating IREF on the canary alone cut the
trim bench at tt from 22.9 to 11.6 minutes; a larger maximum step with tighter tolerances was
slower than the 2 ns step (doc/design_notes.md, set-up 5).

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
C_DN is 6 units: C_UP/C_DN spans 1.67 to 4.17.

## Block diagram

```
 IREF ─►┌───────────┐ OSC  ┌──────────────────── gt_core ─────────────────────┐
 WAKE ─►│ gt_canary │──┬──►│ gt_boost: φ1 MP1 VDD→X ; φ2 TG X→VCTRL           │
        │ 11-stage  │  │   │   C_UP = (10+TRIM)·Cu   C_CTRL 19.4 pF           │
        │ starved   │  │   │   I_UP = IUPREF/5 ≈ 2 nA; VCTRL reset while VRUN=0│
        └───────────┘  │   │                 VCTRL        ▲ VRUN              │
 TRIM[3:0] ────────────┼──►│ gt_discharge: φa MN3 Y→VCTRL ; φb MN4 Y→VSS      │
 IUPREF ───────────────┼──►│   C_DN = 6 Cu           ▲ VCO                    │
                       │   │ gt_vco: 5-stage ring starved both sides from     │
                       │   │   VCTRL, Schmitt restore, glitch-free WAKE latch ├─► VCO
 TEST ─►┌───────────┐  │   └──────────────────────────────────────────────────┘
        │ gt_oscout │◄─┘                 VCO ─► gt_buffer (4 stages, taper ~3.4) ─► CLK (150 fF)
        └───────────┘─► OSCT (canary clock for production test, low unless TEST)
```

## Results

Every figure below is from `signoff run signoff/gyrotrack.toml` on this machine, first at commit
3e9a595 and again, with the same figures to the last digit printed, by `.ci/run` on a fresh clone
at commit 1faff19 (benches and cells unchanged between them), on the **schematic**: the leaf blocks'
hand-written netlists with estimated wire loads. No block is drawn or extracted yet, so the
rows that the specification holds on the extracted core (ratio_1mhz) are met on the schematic
only. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C), ff_hot (ff, 1.98 V, 70 C).

| row (specification) | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| ratio_1mhz: fVCO/fOSC at 1 MHz, own code | 6.75 .. 8.25 | 7.727 (code 5) | 7.390 (code 11) | 7.658 (code 1) | trim | met (schematic) |
| ratio_rise: 100 kHz over 1 MHz, same code | 10 .. 60 % | 36.4 % | - | - | trim | met |
| wake_settle: within 10% of final after wake | <= 100 us | 46.0 us | 54.1 us | 40.8 us | wake | met |
| loop_stability: overshoot after 1 MHz -> 500 kHz | <= 20 % | 0.54 % | 0.18 % | 0.18 % | wake | met |
| vco_low: f at VCTRL = 0 | <= 100 kHz | <= 10 kHz (bound: no edge in 100 us) | <= 10 kHz | <= 10 kHz | vco | met |
| vco_high: f at VCTRL = VDD | >= 10 MHz | 236 MHz | 105 MHz | 339 MHz | vco | met |
| supply_current: VDD pin, 1 MHz canary | <= 12 uA | 7.28 uA | (3.96) | (13.4) | clock | met at tt (the row's corner) |
| clock_tt: ratio at the default code 5 | 6.75 .. 8.25 | 7.721 | (5.459) | (9.974) | clock | met at tt (the row's corner) |
| clock_duty: CLK duty into 150 fF | 40 .. 60 % | 52.2 % | 54.5 % | 47.8 % | clock | met |
| mismatch_yield, untrimmed_spread | >= 39/40 | - | not built | - | mismatch | pending (step 3) |
| model_agreement, jitter | <= 5 % | not built | | | model | pending (step 3) |
| logic and flow rows | | not built | | | logic_tb, logic_reset, flow | pending (step 3) |
| sleep_current (stretch) | <= 50 nA | 6.53 nA | - | - | sleep | met |
| core_area (stretch) | reported | no layout yet | | | | pending (step 2) |
| sleep_stop (the project's own row, R4) | <= 1000 ns | 452.5 ns | 716.8 ns * | 344.6 ns * | sleep | met |

Figures in brackets are printed by a bench at a corner where the row does not apply. The row
sleep_stop was added after the first run; the figures marked * come from `signoff sim ... sleep`
at those corners and again from the CI run at 1faff19. The same runs gave an idle current of 0.31 nA at ss_cold and
1031 nA at ff_hot (the sleep_current row is set at 27 C only); a block-by-block run asleep at
ff_hot put 767 nA of that in the output buffer's wide minimum-length devices. Other
figures the benches print (same run): VCTRL for 7.5 MHz in the VCO alone 0.450 / 0.489 / 0.401 V,
needing code 5.0 / 11.8 / 1.4 (vco bench, without I_UP or parasitics); ratio at code 0 at ff_hot
6.97; CLK 10-90% rise 1.23 / 1.55 / 1.61 ns; VCO supply at 7.5 MHz 1.64 / 1.14 / 3.02 uA. The
verdict of both runs was SIGNOFF OPEN: every failure stands on signoff/pending. The planted
fault (the VCO's starving NMOS at a tenth of its width) was caught: clock_tt 6.155.

![VCTRL and fVCO after wake](doc/plots/wake_tt.png)

## Use

Two commands do all the set-up and the work (needs the tools below):

    make run     # the main job: the whole generator at typical (clock bench), prints the ratio
                 # and writes build/plots/wake_tt.png (VCTRL and fVCO after wake)
    make test    # the project's own tests (measurement code, sleep stop time, trim search, sweep parsing)

Other targets: `make signoff` (every configuration in signoff/, as CI does), `make tables` (the
gm/ID and delay sweeps the blocks are sized from, doc/plots/sizing_*.png).

**Sign-off.** The project's sign-off is the `signoff` command installed on the machine
(`signoff help`); the project needs it, and writes no check of its own for what it judges. CI runs
`signoff run signoff/gyrotrack.toml`; its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failure stands on signoff/pending, the list of what is not
met or not built yet, which CI prints.

Tools: `signoff`, ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), GNU make, Python 3;
both commands install the Python packages the project imports (numpy, matplotlib, pytest) with
pip first.

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: gt_canary, gt_boost, gt_discharge, gt_vco, gt_buffer, gt_oscout (leaf blocks, signoff cells); gt_core and gyrotrack (levels above, with estimated wire loads) |
| benches/ | plain ngspice decks (vco, clock, wake, sleep), their fixture, the post scripts that measure the waveforms, the trim search (a command bench) and the measurement code (measure.py) |
| signoff/ | gyrotrack.toml (the configuration), gyrotrack.limits.toml (the locked specification rows, copied unchanged), pending |
| tools/ | header.py (corner model headers), sweep_devices.py (sizing tables), plot_wake.py |
| tests/ | pytest tests of the project's own code; tests/cases/ inputs written here |
| doc/ | design_review.rst (review findings and their tests), design_notes.md (failures met), plots/ |

## CPU time of each bench

Wall time of each run in the same signoff run, one ngspice thread each with up to eight runs at
once on eight cores (about the CPU time of each run), against the plan's budget:

| bench | tt | ss_cold | ff_hot | budget (CPU-min a corner) |
|---|---|---|---|---|
| vco | 22 s | 17 s | 19 s | 0.5 |
| clock (3 calibration runs + 75 us) | 5.6 min | 5.2 min | 6.7 min | 3 |
| wake (6 calibration runs + 115 us) | 11.4 min | 9.8 min | 12.0 min | 6 |
| sleep (3 calibration runs + 135 us) | 8.9 min | 6.4 min (signoff sim) | 8.4 min (signoff sim) | 2 |
| trim (search, 3 codes; at tt + 100 kHz) | 22.9 min | 8.9 min | 10.6 min | 10 |

The whole spec group took 23 minutes of wall time (trim at tt is the longest single run). The
whole-generator runs need a 2 ns maximum time step (doc/design_notes.md, set-up 1); that sets
their cost, about 3 CPU-s a simulated us, over the plan's budget of 2 CPU-min per 100 us.

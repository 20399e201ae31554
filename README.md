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

RESULTS_TABLE

## Use

Two commands do all the set-up and the work (needs the tools below):

    make run     # the main job: the whole generator at typical (clock bench), prints the ratio
                 # and writes build/plots/wake_tt.png (VCTRL and fVCO after wake)
    make test    # the project's own tests (measurement code, trim search, sweep parsing)

Other targets: `make signoff` (every configuration in signoff/, as CI does), `make tables` (the
gm/ID and delay sweeps the blocks are sized from, doc/plots/sizing_*.png).

**Sign-off.** The project's sign-off is the `signoff` command installed on the machine
(`signoff help`); the project needs it, and writes no check of its own for what it judges. CI runs
`signoff run signoff/gyrotrack.toml`; its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failure stands on signoff/pending, the list of what is not
met or not built yet, which CI prints.

Tools: `signoff`, ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), GNU make, Python 3
with numpy, matplotlib and pytest (`.ci/run` installs the Python packages).

## Layout of the repository

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: gt_canary, gt_boost, gt_discharge, gt_vco, gt_buffer, gt_oscout (leaf blocks, signoff cells); gt_core and gyrotrack (levels above, with estimated wire loads) |
| benches/ | plain ngspice decks (vco, clock, wake, sleep), their fixture, the post scripts that measure the waveforms, the trim search (a command bench) and the measurement code (measure.py) |
| signoff/ | gyrotrack.toml (the configuration), gyrotrack.limits.toml (the locked specification rows, copied unchanged), pending |
| tools/ | header.py (corner model headers), sweep_devices.py (sizing tables), plot_wake.py |
| tests/ | pytest tests of the project's own code; tests/cases/ inputs written here |
| doc/ | design_review.rst (review findings and their tests), design_notes.md (failures met), plots/ |

CPU_TABLE

# gyrotrack datasheet (preliminary)

Switching-clock generator for an on-chip switched-capacitor converter, SKY130, 1.8 V devices, 1.5 to
1.98 V, 0 to 70 C. The loop core (boost cell, discharge cell, VCO) is drawn as one layout; the
canary, the output buffer and the test output are hand-written netlists not drawn yet. Unless a
line says otherwise, every figure is from `signoff run signoff/gyrotrack.toml` at commit 5ba5c68
(2026-12-21 00:47 UTC) with the core from its matched extraction (C only); the README's table
lists them by row and corner.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.5 .. 1.98 V | one ground; the substrate is VSS |
| WAKE | in | CMOS, VDD | high: run; low: stop with CLK low, VCTRL reset, leakage only |
| IREF | in (current) | pin near 0.6 V awake, at VSS asleep | canary reference, pushed into an NMOS diode; frequency close to proportional: 147 / 116 / 184 nA for 1 MHz at tt / ss_cold / ff_hot, 14.8 / 10.8 / 18.7 nA for 100 kHz (canary bench, schematic) |
| IUPREF | in (current) | NMOS diode | 10 nA; I_UP = IUPREF/5 |
| TRIM3..0 | in | CMOS, VDD, static | C_UP = (10 + code) units against C_DN = 6 units |
| CLK | out | rail to rail | converter clock into 150 fF; low while stopped |
| TEST | in | CMOS, VDD | high brings the canary clock out on OSCT |
| OSCT | out | rail to rail | OSC and TEST, for production test (drives about 50 fF) |

## Main figures (1 MHz canary unless stated)

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| trim code chosen, ratio fVCO/fOSC | 5: 7.510 | 12: 7.344 | 1: 7.315 | extracted (trim bench) |
| ratio at 100 kHz over 1 MHz, same code | +33.4% (10.01) | - | - | extracted (trim bench) |
| ratio at the default code 5 | 7.505 | 5.300 | 9.673 | extracted (clock bench) |
| settling after wake (10% band) | 40.0 us | 51.1 us | 34.9 us | extracted (wake bench) |
| overshoot after a 1 MHz -> 500 kHz canary step | 0.63% | 0.77% | 1.01% | extracted (wake bench) |
| CLK duty into 150 fF | 48.6% | 49.5% | 44.2% | extracted (clock bench) |
| supply current at the VDD pin (code 5) | 8.86 uA | 5.15 uA | 16.8 uA | extracted (clock bench) |
| VCO range, VCTRL 0 .. VDD | <= 10 kHz .. 236 MHz | <= 10 kHz .. 105 MHz | <= 10 kHz .. 339 MHz | schematic (vco bench) |
| stop after WAKE falls (settled loop), idle current | 455 ns, 6.6 nA | 776 ns, 0.49 nA | 362 ns, 1031 nA | extracted (sleep bench) |
| stop after WAKE falls 5 us into the wake ramp | 3.3 us | 9.9 us | 1.8 us | extracted (sleep_early bench) |
| core alone at the trim code: ratio, VCTRL, current of the core and its buffer | 7.510, 0.479 V, 9.26 uA | 7.335, 0.517 V, 6.75 uA | 7.302, 0.430 V, 12.4 uA | extracted core alone (gt_core.toml, commit 6d365f9) |

**Wake.** From WAKE rising, VCTRL climbs from 0 at about 14 mV/us and the VCO gives no edge until
it reaches its running range: the first CLK edge came 26 us after the wake edge at tt (clock
bench), about half of the 40 us settling. Each canary cycle's boost moves VCTRL by about 10 mV, so
fVCO within one canary cycle swings by some +-15..20%: the technique's own ripple. Every ratio here
is averaged over whole canary cycles from timed edges.

**Sleep.** WAKE falling lets the running CLK phase finish, stops the clock low and then resets
VCTRL. If WAKE falls before the VCO's first edge (early in the ramp), a weak pull-up lifts VCTRL
until the stalled ring makes its one last pulse, then the same stop follows. The idle current at
ff_hot (1 uA) is mostly the output buffer's wide minimum-length devices (open observation in
doc/design_notes.md).

**Mismatch.** At ss_cold, 40 fixed-seed samples of the boost, discharge and VCO (block runs on the
schematic, mismatch bench) all hold the ratio in 7.5 +- 10% after their own trim: ratio 7.37 ..
7.62 at codes 11 (39 samples) and 12 (1); untrimmed at code 11, sigma/mean 0.43%. The canary's
own mismatch does not reach the ratio once IREF is calibrated to 1 MHz: what is left is OSC's duty,
which only sets the phase lengths; scratch runs of the mismatch bench's boost deck at OSC duty 35,
50 and 65% moved the ratio by under 0.1% (seeds 18 and 28 and nominal, schematic; not kept in the
project), and the canary's duty measured 52.9 .. 55.1% in three scratch whole-generator runs of
mismatch seeds at ss_cold (schematic).

**Layout.** gt_core is 24 891 um2 (bounding box): the C_UP and C_DN units in one common-centroid
array with a ring of dummies over the switches, C_CTRL's ten 31 x 31 um plates below, the blocks in
five regions. Its wiring lowers the ratio at a given code by about 3% at tt against the schematic
(7.510 against 7.723 at code 5, core alone) and adds about 2.8 uA (core bench: core and buffer on one supply); the trim takes the ratio up.

Not yet characterised: the model at every corner and its agreement with the transistors, period
jitter (an estimate from .noise, next step), the production test mode.

## Curves

- VCTRL and fVCO after wake, tt, extracted core: doc/plots/wake_tt.png
- layout of gt_core: doc/plots/layout_gt_core.png (tools/plot_layout.py)
- sizing tables (make tables): doc/plots/sizing_gmid.png, sizing_gmid_vgs.png,
  sizing_subthreshold.png, sizing_starved.png, sizing_inverter.png

# gyrotrack datasheet (preliminary: schematic)

Switching-clock generator for an on-chip switched-capacitor converter, SKY130, 1.8 V devices.
Every figure here is from the signoff run at commit 3e9a595 on the schematic (hand-written leaf
netlists with estimated wire loads; no block is drawn yet). The README's table lists them by
row and corner.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.5 .. 1.98 V |
| WAKE | in | high: run; low: stop with CLK low, VCTRL reset, leakage only |
| IREF | in (current) | canary reference, pushed into an NMOS diode: about 147 nA for 1 MHz at tt (116 ss_cold, 184 ff_hot; block bench), frequency close to proportional |
| IUPREF | in (current) | 10 nA into an NMOS diode; I_UP = IUPREF/5 |
| TRIM3..0 | in | C_UP = (10 + code) units against C_DN = 6 units |
| CLK | out | converter clock, drives 150 fF |
| TEST | in | high brings the canary clock out on OSCT |
| OSCT | out | OSC AND TEST, for production test (drives about 50 fF) |

## Main figures (1 MHz canary unless stated)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code chosen, ratio fVCO/fOSC | 5: 7.727 | 11: 7.390 | 1: 7.658 |
| ratio at 100 kHz over 1 MHz, same code | +36.4% | - | - |
| ratio at the default code 5 | 7.721 | 5.459 | 9.974 |
| settling after wake (10% band) | 46.0 us | 54.1 us | 40.8 us |
| overshoot after a 1 MHz -> 500 kHz canary step | 0.54% | 0.18% | 0.18% |
| CLK duty into 150 fF | 52.2% | 54.5% | 47.8% |
| CLK 10-90% rise into 150 fF | 1.23 ns | 1.55 ns | 1.61 ns |
| supply current at the VDD pin (code 5) | 7.28 uA | 3.96 uA | 13.4 uA |
| VCO range, VCTRL 0 .. VDD | <= 10 kHz .. 236 MHz | <= 10 kHz .. 105 MHz | <= 10 kHz .. 339 MHz |
| sleep: stop after WAKE falls, idle current | 453 ns, 6.5 nA | 717 ns, 0.31 nA | 345 ns, 1031 nA |

The ratio carries the technique's own ripple: each boost moves VCTRL by about 10 mV, so fVCO
within one canary cycle swings by some +-15..20%; every ratio above is averaged over whole canary
cycles from timed edges. Not yet characterised: mismatch spread, period jitter, area, and the
extracted core.

## Curves

- VCTRL and fVCO after wake, tt: doc/plots/wake_tt.png
- Sizing tables (make tables): doc/plots/sizing_gmid.png, sizing_gmid_vgs.png,
  sizing_subthreshold.png, sizing_starved.png, sizing_inverter.png

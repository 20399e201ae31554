# Crossings

The specification asks, before the corners count as closed, for each block's shortest bench to
run once, outside CI, at the crossings that its ranges allow (supply 1.5..1.98 V, 0..70 C,
processes ss and ff, passives low and high). The locked corners (signoff/gyrotrack.limits.toml)
pair slow with cold, 1.5 V and high passives, and fast with hot, 1.98 V and low passives; the
crossings below take the other pairings. Every figure here is from the **schematic** (the leaf
blocks' hand-written netlists with estimated wire loads): crossings/crossings.toml lists the leaf
blocks, not the drawn core, whose extraction runs only at the three locked corners.

## How it was run

    make crossings

runs `signoff sim crossings/crossings.toml BENCH --corner NAME --out build/x-NAME-BENCH` for every
bench (vco, canary, buffer, mismatch) at the three locked corners, as references, and at each
crossing, two runs at a time (tools/crossings.mk), then collects each run's spec/values.csv and
signoff's row lines into build/crossings/table.md (tools/crossings_table.py), which it also
prints; it ends non-zero while a row is missed. crossings/crossings.toml is a configuration of
kind models on kit sky130 with the corners below, the project's benches and one row for each
figure: the specification's row where one applies to a block alone, else the block's first
budget (architecture: blocks, ports, first budgets; set at typical and held here at every
corner), else reported. It includes no locked file (`signoff validate` accepts it without one),
and CI, which runs signoff/*.toml, never runs it.

The figures below are from the 36 runs of `make crossings` from 2026-12-20 23:48 to 2026-12-21
00:02 UTC (the date and command of each run head its log, build/x-NAME-BENCH.log), with the
cells and benches of commit 6b6eab4. After the share switch's nmos in gt_boost went from W = 0.42
to W = 1, `make crossings` ran all 36 again (2026-12-21 01:32 to 01:44 UTC, the cells of commit 52c7982):
the vco and buffer figures came out the same to the digits printed, the canary's within 1% (its
OSC load includes gt_boost), and the mismatch bench's ratio 0.3..0.7% higher at every corner with
the same code at every corner (tt 7.753, ss_cold 7.409, ff_hot 7.745; ss_cold_1v98 7.751,
ff_hot_rchigh 7.584), so the same rows miss; the tables below keep the first run's figures. One run takes 8..15 s (vco), about 45 s
(canary), about 40 s (buffer) and about 30 s (mismatch) on one thread.

| corner | process | VDD | temp | res, cap | crossing |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | reference (locked corner) |
| ss_cold | ss | 1.5 V | 0 C | high | reference (locked corner) |
| ff_hot | ff | 1.98 V | 70 C | low | reference (locked corner) |
| ss_cold_rctyp | ss | 1.5 V | 0 C | typical | slow and cold at 1.5 V |
| ff_hot_1v5 | ff | 1.5 V | 70 C | typical | fast and hot at 1.5 V |
| ss_cold_1v98 | ss | 1.98 V | 0 C | typical | slow at 1.98 V and 0 C |
| ff_cold_1v5 | ff | 1.5 V | 0 C | typical | fast at 1.5 V and 0 C |
| ss_cold_rclow | ss | 1.5 V | 0 C | low | passives against transistors (locked ss_cold has them high) |
| ff_hot_rchigh | ff | 1.98 V | 70 C | high | passives against transistors (locked ff_hot has them low) |

The IP has no kit resistor (every resistor in the decks is a bench source impedance), so the res
setting moves nothing; cap moves the MIM units (C_UP, C_DN, C_CTRL).

## Run with the skew corners (this round)

`make crossings` (tools/crossings.mk, one run at a time; then the mismatch runs again, two at a
time, after the block decks' fix, design notes, model bench 7) on the cells of commit 581e2f8: the
start-up assist, the reference switches and the long-channel sleep pfets included; the mismatch
bench's runs with benches/blocks.py of 038b1c3. Runs from 2026-12-21 12:51 to 14:15 UTC (each
log's first line gives its date and command); every figure is from the **schematic** blocks. The
table is tools/crossings_table.py's build/crossings/table.md, which ended with status 1: the runs
that exit 1 are those with a missed row below, none failed to run. The new corners: sf and fs
(slow nmos with fast pmos, and the reverse) at 1.5 V and 1.98 V, 0 C and 70 C, typical passives.

| corner | process | VDD | temp |
|---|---|---|---|
| sf_cold_1v5 / sf_hot_1v98 / sf_hot_1v5 / sf_cold_1v98 | sf | 1.5 / 1.98 / 1.5 / 1.98 V | 0 / 70 / 70 / 0 C |
| fs_cold_1v5 / fs_hot_1v98 / fs_hot_1v5 / fs_cold_1v98 | fs | 1.5 / 1.98 / 1.5 / 1.98 V | 0 / 70 / 70 / 0 C |

#### vco

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_rctyp | ff_hot_1v5 | ss_cold_1v98 | ff_cold_1v5 | ss_cold_rclow | ff_hot_rchigh | sf_cold_1v5 | sf_hot_1v98 | sf_hot_1v5 | sf_cold_1v98 | fs_cold_1v5 | fs_hot_1v98 | fs_hot_1v5 | fs_cold_1v98 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vco_low | <= 100000 | Hz | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 |
| vco_high | >= 1e+07 | Hz | 2.201e+08 | 1.049e+08 | 3.238e+08 | 1.048e+08 | 1.67e+08 | 2.318e+08 | 1.502e+08 | 1.048e+08 | 3.23e+08 | 1.296e+08 | 2.67e+08 | 1.291e+08 | 2.669e+08 | 1.392e+08 | 2.72e+08 | 1.47e+08 | 2.842e+08 |
| vco_code | >= 2 and <= 13 |  | 5.001 | 11.75 | **1.44** (missed on the schematic) | 11.77 | 5.527 | 5.007 | 9.792 | 11.78 | **1.437** (missed on the schematic) | 9.019 | **0.8252** (missed on the schematic) | 4.723 | 3.367 | 12.69 | 2.948 | 7.99 | 5.652 |
| vco_vctrl | reported | V | 0.45 | 0.4888 | 0.4013 | 0.489 | 0.3848 | 0.4952 | 0.4582 | 0.4892 | 0.4013 | 0.4456 | 0.3839 | 0.3698 | 0.4534 | 0.5028 | 0.4424 | 0.4284 | 0.511 |
| vco_duty | >= 40 and <= 60 | % | 51.14 | 51.05 | 47.82 | 51.48 | 48.59 | 53 | 49.04 | 51.98 | 47.07 | 46.17 | 45.63 | 45.93 | 45.63 | 54.24 | 53.05 | 55.09 | 54.3 |
| vco_current | <= 2.5 | uA | 1.625 | 1.149 | **2.966** (missed on the schematic) | 1.146 | 1.336 | 1.745 | 1.184 | 1.155 | **2.905** (missed on the schematic) | 1.145 | 2.307 | 1.251 | 1.883 | 1.195 | 2.45 | 1.27 | 2.009 |

#### canary

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_rctyp | ff_hot_1v5 | ss_cold_1v98 | ff_cold_1v5 | ss_cold_rclow | ff_hot_rchigh | sf_cold_1v5 | sf_hot_1v98 | sf_hot_1v5 | sf_cold_1v98 | fs_cold_1v5 | fs_hot_1v98 | fs_hot_1v5 | fs_cold_1v98 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| canary_current | <= 1.5 | uA | 0.4434 | 0.2832 | 0.6603 | 0.2833 | 0.3505 | 0.4983 | 0.2934 | 0.2829 | 0.6619 | 0.2845 | 0.6148 | 0.3264 | 0.5178 | 0.2892 | 0.629 | 0.3396 | 0.5275 |
| canary_stop | <= 1000 | ns | 421.1 | 426.5 | 416.6 | 426.7 | 428.1 | 420.6 | 429.9 | 428.4 | 414.1 | 422.3 | 410.7 | 420.3 | 410.3 | 436.1 | 422.6 | 438.1 | 424.6 |
| canary_last_high | >= 99 | % | 100 | 99.55 | 100.1 | 99.61 | 99.49 | 99.91 | 99.93 | 99.64 | 99.64 | 99.97 | 100.1 | 99.78 | 100.1 | 99.63 | 99.89 | 99.35 | 99.82 |
| canary_iref_1m | reported | nA | 146.7 | 115.8 | 184.1 | 115.8 | 118.2 | 161.5 | 112.4 | 115.8 | 184.1 | 116.1 | 176.3 | 117.3 | 165.1 | 111.5 | 181.7 | 115.7 | 165.6 |
| canary_iref_100k | reported | nA | 14.75 | 10.85 | 18.69 | 10.85 | 12.54 | 15.4 | 11.3 | 10.85 | 18.69 | 11.1 | 17.4 | 12.02 | 15.89 | 11.01 | 18.24 | 12.27 | 16.38 |
| canary_duty | reported | % | 52.15 | 52.93 | 51.61 | 52.95 | 53.06 | 52.12 | 52.94 | 52.99 | 51.62 | 52.15 | 51 | 52.06 | 50.99 | 53.69 | 52.32 | 54.14 | 52.54 |
| canary_start | reported | ns | 941.3 | 1108 | 829.2 | 1108 | 1015 | 914.1 | 1085 | 1108 | 829.1 | 1084 | 847.1 | 1032 | 895 | 1110 | 844.9 | 1045 | 898.5 |
| canary_first_period | reported | % | 100 | 100 | 99.87 | 100 | 99.98 | 99.91 | 99.96 | 100 | 99.89 | 100 | 99.89 | 100 | 99.99 | 99.97 | 99.95 | 100 | 99.94 |
| canary_sleep | reported | nA | 0.1313 | 0.06334 | 0.612 | 0.0006341 | 0.0004404 | 0.2586 | 0.1788 | -0.09654 | 0.1168 | 0.09647 | 0.1514 | 0.1151 | 0.3898 | 0.1896 | 0.217 | 0.01512 | 0.37 |

#### buffer

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_rctyp | ff_hot_1v5 | ss_cold_1v98 | ff_cold_1v5 | ss_cold_rclow | ff_hot_rchigh | sf_cold_1v5 | sf_hot_1v98 | sf_hot_1v5 | sf_cold_1v98 | fs_cold_1v5 | fs_hot_1v98 | fs_hot_1v5 | fs_cold_1v98 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buffer_duty | >= 40 and <= 60 | % | 50.08 | 50.03 | 50.08 | 50.03 | 50.03 | 50.09 | 50.04 | 50.03 | 50.08 | 50.15 | 50.17 | 50.15 | 50.19 | 49.94 | 49.99 | 49.93 | 50 |
| buffer_current | <= 4 | uA | **4.176** (missed on the schematic) | 3.399 | **4.846** (missed on the schematic) | 3.399 | 3.513 | **4.594** (missed on the schematic) | 3.395 | 3.399 | **4.846** (missed on the schematic) | 3.365 | **4.645** (missed on the schematic) | 3.433 | **4.555** (missed on the schematic) | 3.433 | **4.76** (missed on the schematic) | 3.511 | **4.633** (missed on the schematic) |
| buffer_rise | reported | ns | 0.08943 | 0.1578 | 0.07501 | 0.1578 | 0.1124 | 0.08286 | 0.1182 | 0.1578 | 0.07501 | 0.1638 | 0.08634 | 0.1409 | 0.0852 | 0.1204 | 0.0759 | 0.1138 | 0.07295 |
| buffer_fall | reported | ns | 0.05784 | 0.0797 | 0.0583 | 0.0797 | 0.0703 | 0.05613 | 0.06062 | 0.0797 | 0.0583 | 0.07113 | 0.05653 | 0.07404 | 0.0531 | 0.07131 | 0.05802 | 0.07697 | 0.05398 |
| buffer_sleep | reported | nA | 0.01545 | 0.006267 | 0.3554 | 0.006267 | 0.217 | 0.0129 | 0.009251 | 0.006267 | 0.3554 | 0.007961 | 0.2104 | 0.1333 | 0.0187 | 0.006429 | 0.1527 | 0.1056 | 0.01611 |

#### mismatch

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_rctyp | ff_hot_1v5 | ss_cold_1v98 | ff_cold_1v5 | ss_cold_rclow | ff_hot_rchigh | sf_cold_1v5 | sf_hot_1v98 | sf_hot_1v5 | sf_cold_1v98 | fs_cold_1v5 | fs_hot_1v98 | fs_hot_1v5 | fs_cold_1v98 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mismatch_ratio | >= 6.75 and <= 8.25 |  | 7.263 | 7.413 | 7.694 | 7.449 | 7.56 | 7.255 | 7.412 | 7.495 | 7.552 | 7.68 | 7.26 | 7.404 | 7.627 | 7.439 | 7.348 | 7.411 | 7.467 |
| mismatch_clamped | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mismatch_code | >= 2 and <= 13 |  | 4 | 11 | **1** (missed on the schematic) | 11 | 5 | 4 | 9 | 11 | **1** (missed on the schematic) | 9 | **0** (missed on the schematic) | 4 | 3 | 12 | 2 | 7 | 5 |
| mismatch_code0 | reported |  | 5.406 | 3.864 | 7.055 | 3.893 | 5.38 | 5.375 | 4.234 | 3.932 | 6.93 | 4.404 | 7.26 | 5.592 | 5.978 | 3.738 | 6.313 | 4.818 | 5.157 |
| mismatch_code15 | reported |  | 12.13 | 8.647 | 15.51 | 8.689 | 11.62 | 12.21 | 9.465 | 8.733 | 15.36 | 9.794 | 16.11 | 12.08 | 13.55 | 8.38 | 13.84 | 10.23 | 11.8 |
| mismatch_untrimmed | reported |  | 7.263 | 7.413 | 7.694 | 7.449 | 7.56 | 7.255 | 7.412 | 7.495 | 7.552 | 7.68 | 7.26 | 7.404 | 7.627 | 7.439 | 7.348 | 7.411 | 7.467 |
| mismatch_vctrl | reported | V | 0.4499 | 0.4895 | 0.4024 | 0.4896 | 0.386 | 0.495 | 0.4586 | 0.4899 | 0.4017 | 0.4474 | 0.383 | 0.3703 | 0.4548 | 0.5032 | 0.4422 | 0.4289 | 0.5117 |
| mismatch_room_up | >= 0 | % | 52.62 | 113.5 | 16.95 | 111.9 | 53.35 | 53.49 | 94.86 | 109.8 | 19.05 | 87.31 | 13.63 | 47.54 | 38 | 120.7 | 30.68 | 71.23 | 59.98 |
| mismatch_room_down | >= 0 | % | 44.35 | 21.94 | 56.48 | 22.32 | 41.9 | 44.73 | 28.68 | 22.71 | 56.05 | 31.08 | 58.09 | 44.12 | 50.17 | 19.45 | 51.21 | 34.03 | 42.78 |

**Duty at the skew corners.** The VCO alone near 7.5 MHz gives 45.6..46.2% at sf and 53.1..55.1%
at fs (vco_duty), inside clock_duty's 40..60% everywhere; the 45..55% aim is missed by 0.09 points
at fs, 1.5 V, 70 C (55.09%). The buffer keeps its input's duty within 0.2 points at every corner.
The vco bench holds VCTRL at the VCO's pin near 7.5 MHz, which is where a trimmed part runs (the
trim sets the ratio, and with it the VCO's frequency, not its VCTRL); on the extracted core in the
loop the duty runs 2..5 points below the VCO alone (clock bench: 48.1 / 45.4 / 44.9% at tt /
ss_cold / ff_hot), so at sf the loop's duty would sit near 41..43% by that difference (not run).

**The trim's room.** mismatch_code is the code the balance model picks at each crossing;
room_up is how far every code's ratio may still rise before code 0 lies above 8.25, room_down how
far it may fall before code 15 lies below 6.75. The tightest are upward at the fast-nmos, hot and
high-supply corners: 13.6% at sf, 1.98 V, 70 C (code 0 already picked, at 7.260), 17.0% at ff_hot
and 19.1% at ff_hot with high passives (code 1); downward at slow-nmos, cold, 1.5 V: 19.5% at fs,
1.5 V, 0 C (code 12) and 21.9% at ss_cold (code 11). The drawn core runs 5..7% below its
schematic at the same code (code 5 at tt: 7.435 in the back-annotated model bench against 7.762
here; code 13 at ss_cold 7.643 against 8.019; code 2 at ff_hot 7.729 against 8.267), so on the
drawn core the upward room is larger and the downward smaller: 26% up at ff_hot and 18% down at
ss_cold (model bench at 038b1c3, datasheet, trim). The untrimmed mismatch spread is 0.28% sigma
(mismatch bench, 37 samples at 038b1c3); every crossing keeps more than ten times that.

## Earlier run (cells of 6b6eab4 and 52c7982, before the drawn core's trim wiring was redrawn)

## Benches

- **vco** (benches/vco.sp, the project's bench as it stands): gt_vco alone, loaded by gt_discharge
  and gt_buffer into 150 fF.
- **canary** (benches/canary.sp, benches/canary_post.py): gt_canary alone, OSC loaded by gt_boost
  (awake, code 5) and gt_oscout (TEST low through 1 kOhm, 50 fF on OSCT) on their own supply,
  plus the 10 fF OSC wire. IREF calibrated on the canary for 1 MHz and for 100 kHz (three runs
  each, as benches/clock.sp does), checked within 1%. Starts asleep, WAKE through 1 kOhm with a
  1 ns edge; WAKE falls once in an OSC high phase and once in a low phase, with a second wake
  between. Supply current at the canary's own VDD pin (the bench's IREF is on its own source).
- **buffer** (benches/buffer.sp, benches/buffer_post.py): gt_buffer from a 7.5 MHz, 50% clock
  with 1 ns edges through 1 kOhm into a copy of gt_vco's output stage (the VCO net also loaded by
  gt_discharge and 11 fF of wire), into 150 fF; input low (asleep) for the first 2 us; 20 ps
  maximum step.
- **mismatch** (benches/mismatch.py, the project's mismatch bench): block runs of the boost,
  discharge and VCO and the balance model; run here nominal (no `--samples`), so the code it
  picks is the corner's own nominal code and ratio_untrimmed equals ratio_trimmed.

## Figures

Bold: a row missed. Limits: the specification's row (vco_low, vco_high, the clock_duty window,
the ratio_1mhz window), the project's sleep_stop bound (1000 ns), the block budget (currents) or
room for mismatch: about two codes left at each end of 0..15 (codes 2..13).

### vco

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_rctyp | ff_hot_1v5 | ss_cold_1v98 | ff_cold_1v5 | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vco_low | <= 100000 | Hz | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 | 1e+04 |
| vco_high | >= 1e+07 | Hz | 2.358e+08 | 1.047e+08 | 3.387e+08 | 1.048e+08 | 1.669e+08 | 2.317e+08 | 1.67e+08 | 1.048e+08 | 3.386e+08 |
| vco_code | >= 2 and <= 13 |  | 5.001 | 11.75 | **1.439** (missed on the schematic) | 11.77 | 5.528 | 5.007 | 9.791 | 11.78 | **1.438** (missed on the schematic) |
| vco_vctrl | reported | V | 0.45 | 0.4888 | 0.4013 | 0.489 | 0.3848 | 0.4952 | 0.4582 | 0.4892 | 0.4013 |
| vco_duty | >= 40 and <= 60 | % | 51.12 | 51.14 | 47.75 | 51.74 | 48.51 | 52.98 | 48.79 | 52.04 | 46.92 |
| vco_current | <= 2.5 | uA | 1.636 | 1.142 | **3.019** (missed on the schematic) | 1.147 | 1.368 | 1.787 | 1.184 | 1.151 | **3.061** (missed on the schematic) |

vco_low is the bench's bound, not a frequency: no edge in 100 us at VCTRL = 0 prints 10 kHz.
The rows read f_low_hz, f_high_hz, code_needed, vctrl_7m5_v, duty_pct and idd_7m5_ua.

### canary

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_rctyp | ff_hot_1v5 | ss_cold_1v98 | ff_cold_1v5 | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| canary_current | <= 1.5 | uA | 0.4429 | 0.283 | 0.6572 | 0.2832 | 0.3512 | 0.5024 | 0.2931 | 0.283 | 0.6545 |
| canary_stop | <= 1000 | ns | 420.2 | 428.5 | 414.2 | 426.6 | 429.8 | 419.7 | 426.6 | 426.8 | 415.3 |
| canary_last_high | >= 99 | % | 99.79 | 99.67 | 99.73 | 99.6 | 99.59 | 99.86 | 99.83 | 99.64 | 100.1 |
| canary_iref_1m | reported | nA | 146.6 | 115.8 | 184.1 | 115.8 | 118.2 | 161.5 | 112.4 | 115.8 | 184.1 |
| canary_iref_100k | reported | nA | 14.75 | 10.85 | 18.69 | 10.85 | 12.54 | 15.4 | 11.3 | 10.85 | 18.7 |
| canary_duty | reported | % | 52.19 | 52.95 | 51.62 | 52.92 | 53.06 | 52.13 | 52.91 | 52.93 | 51.55 |
| canary_start | reported | ns | 956.4 | 1115 | 848.1 | 1115 | 1029 | 930 | 1096 | 1115 | 848.1 |
| canary_first_period | reported | % | 100 | 100 | 99.96 | 99.99 | 99.94 | 99.95 | 99.96 | 100 | 99.94 |
| canary_sleep | reported | nA | 0.1737 | 0.1196 | 0.4031 | 0.144 | 0.09262 | 0.2694 | 0.09574 | 0.1697 | 0.4717 |

canary_stop is the longer of the two stops; the fall in the OSC low phase gave 0 ns (OSC already
low, and no further edge) at every corner. The same runs printed, without a row: the calibrated
frequencies (0.99989..1.00017 MHz and 99.9997..100.032 kHz), OSC duty at 100 kHz
50.99..53.18%, the canary's current at 100 kHz 0.031..0.141 uA, and the first high pulse after
a wake 99.81..100.08% of a steady one.

### buffer

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_rctyp | ff_hot_1v5 | ss_cold_1v98 | ff_cold_1v5 | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| buffer_duty | >= 40 and <= 60 | % | 50.09 | 50.07 | 50.08 | 50.07 | 50.06 | 50.09 | 50.08 | 50.07 | 50.08 |
| buffer_current | <= 4 | uA | 3.869 | 3.17 | **4.931** (missed on the schematic) | 3.17 | 3.405 | **4.261** (missed on the schematic) | 3.169 | 3.17 | **4.931** (missed on the schematic) |
| buffer_rise | reported | ns | 0.07655 | 0.1228 | 0.0671 | 0.1228 | 0.09019 | 0.07384 | 0.08908 | 0.1228 | 0.0671 |
| buffer_fall | reported | ns | 0.0587 | 0.07719 | 0.05538 | 0.07719 | 0.06832 | 0.05552 | 0.05707 | 0.07719 | 0.05538 |
| buffer_sleep | reported | nA | 3.587 | 0.0103 | 767.5 | 0.0103 | 255.2 | 0.03623 | 5.432 | 0.0103 | 767.5 |

Input duty at the VCO net 50.06..50.10%; delay, VCO net to OUT at half VDD, 0.19..0.43 ns.

### mismatch (nominal: the balance model from block runs, no mismatch)

| row | limit | unit | tt | ss_cold | ff_hot | ss_cold_rctyp | ff_hot_1v5 | ss_cold_1v98 | ff_cold_1v5 | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mismatch_ratio | >= 6.75 and <= 8.25 |  | 7.719 | 7.389 | 7.691 | 7.42 | 7.549 | 7.715 | 7.382 | 7.461 | 7.547 |
| mismatch_clamped | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mismatch_code | >= 2 and <= 13 |  | 5 | 11 | **1** (missed on the schematic) | 11 | 5 | 5 | 9 | 11 | **1** (missed on the schematic) |
| mismatch_code0 | reported |  | 5.361 | 3.836 | 7.046 | 3.863 | 5.365 | 5.328 | 4.202 | 3.893 | 6.923 |
| mismatch_code15 | reported |  | 12.09 | 8.626 | 15.84 | 8.658 | 11.68 | 12.16 | 9.435 | 8.701 | 15.53 |
| mismatch_untrimmed | reported |  | 7.719 | 7.389 | 7.691 | 7.42 | 7.549 | 7.715 | 7.382 | 7.461 | 7.547 |
| mismatch_vctrl | reported | V | 0.4522 | 0.4893 | 0.4025 | 0.4895 | 0.386 | 0.4971 | 0.4585 | 0.4897 | 0.4017 |

At tt the mismatch bench's 7.719 at code 5 sits 0.1% from the whole generator's 7.727 at the
same code (trim bench, README).

## What the figures mean

**Every block works at every crossing.** The VCO spans under 10 kHz to at least 105 MHz, the
canary calibrates to 1 MHz and 100 kHz within 1% with IREF 112..184 nA and 10.9..18.7 nA, starts
0.85..1.12 us (about one period) after a wake with a full first cycle, and stops low within 430 ns
of WAKE falling with no runt (the pulse WAKE fell in kept 99.59..100.1% of its width); the buffer
keeps the VCO net's duty within 0.03 points; the balance model finds a code inside 0..15 that puts
the ratio within 7.5 +- 10% at every crossing, never clamped.

**No crossing is a new extreme.** Each extreme of the table sits at a locked corner or within a
hair of it: code_needed 11.75 at ss_cold against 11.77 and 11.78 at ss, 1.5 V, 0 C with typical
and low passives; 1.439 at ff_hot against 1.438 at ff_hot_rchigh; gt_vco's current 3.02 uA at
ff_hot against 3.06 uA at ff_hot_rchigh (1.4% more); the buffer's 4.93 uA at both ff, 1.98 V, 70 C
corners (it has no MIM); the lowest ratio at its own code, 7.382 at ff_cold_1v5 (code 9) against
7.389 at ss_cold (code 11), both a matter of where the code steps fall. Slow at 1.98 V behaves as
tt (code 5, ratio 7.715); fast and hot at 1.5 V as well (code 5, 7.549).

**Passives against transistors.** At ss, 1.5 V, 0 C and code 11 the ratio is 7.389 with high caps,
7.420 typical and 7.461 low (+1.0% from high to low); at ff, 1.98 V, 70 C and code 1, 7.691 with
low caps and 7.547 high (-1.9%). Both are in the direction of the I_UP term, I_UP / (fOSC C_DN V),
which is largest at ff_hot (lowest V) and shrinks as the units grow, and of the fixed switch
capacitance weighing less against larger units. The chosen code does not move. The mismatch bench
agrees with the whole generator's trim bench (README) at the locked corners: 7.719 / 7.389 / 7.691
against 7.727 / 7.390 / 7.658 at tt / ss_cold / ff_hot, same codes.

**The trim code at the low end (vco_code 1.44, mismatch_code 1 at ff_hot and ff_hot_rchigh).**
Fast, hot and 1.98 V needs code 1 whatever the passives; the locked ff_hot gives the same here and
in CI (code_needed 1.4, trim code 1, README), so the crossing adds nothing to it. It misses the
two codes of room only counted in codes: near code 0 one code is a tenth of C_UP, so the room
below is large in ratio. At ff_hot_rchigh code 0 gives 6.923 (7.046 at ff_hot), still inside the
window: a sample whose ratio runs up to 19% above nominal (8.25 / 6.923) is still held at code 0.
At the other end, ss at 1.5 V and 0 C picks code 11, and code 15 gives 8.626..8.701: a sample up
to 22% below nominal still reaches 6.75. Counted as ratio, both ends leave far more than the
mismatch the architecture expects (about 1.3% sigma on the ratio). Proposal: read the room as the
ratio at the end codes (rows on ratio_code0 <= 8.25 / (1 + m) and ratio_code15 >= 6.75 / (1 - m),
m the mismatch allowance), not as a count of codes. To keep two codes at the low end, the centre
must move up by about 0.6 code at ff_hot without taking ss_cold past 13: a starving NMOS about a
third narrower (W = 48 to about 31, about 16 mV more VCTRL for the same frequency at n Ut of 36
mV) gives about +0.6 code at ff_hot and +1.1 at ss_cold (d code / dV = 45 VDD / (VDD - V)^2: 36
and 66 per volt), leaving about 2.0 and 12.9, with nothing to spare at either end: not
recommended.

**gt_vco's current at 1.98 V, 70 C: 3.06 uA (ff_hot_rchigh) and 3.02 uA (ff_hot) against its 2.5
uA budget.** At 1.5 V the same process and temperature draw 1.37 uA: 1.98 V draws 2.2 times as
much where C V f alone would give 1.32 times, so the current grows faster than the swing. A
scratch run of the vco bench's circuit with ngspice alone at ff_hot (tools/header.py ff_hot, VCTRL
0.405 V, 8.0 MHz, currents averaged over 10 periods; not kept) drew 3.13 uA: 0.72 uA through the
starving device XMNS (the ring and the vbp replica branch, which returns through vg), 0.41 uA in
the quarter mirror and the vb diode, and about 2.0 uA in the unstarved gates (Schmitt, s1e copy,
clk and clkb inverters, VCO driver, latch and VRUN gates), against 0.53, 0.30 and 0.80 uA at tt
(1.62 uA in all): the crowbar of gates fed by the ring's slow edges. The VCO net's load is a small
part: 11 fF more wire added 0.17 uA. Widening the clkb inverter's PMOS from 0.42 to 0.84 um made
it worse (3.37 uA: the crowbar moves into that stage). The budget is set at typical, where the
block draws 1.64 uA, and the only binding supply row (supply_current, 12 uA) is at tt. Proposal:
keep the budget at typical and record 3.06 uA at 1.98 V, 70 C; to hold it at every corner, starve
the Schmitt's stacks (as the canary's Schmitt is starved from IREF) and lengthen the s1e copy's
devices.

**gt_buffer's current at 1.98 V: 4.26 uA (ss, 0 C) and 4.93 uA (ff, 70 C, ff_hot and
ff_hot_rchigh) against 4 uA.** The buffer switches 150 fF of load and about 137 fF of its own: 287
fF x 1.98 V x 7.5 MHz = 4.26 uA, the ss_cold_1v98 figure to the digit, and 3.87 uA at 1.8 V (tt).
At ff, 70 C the leakage it shows asleep (767 nA) comes on top. The load alone draws 2.2 uA at 1.98
V. The budget is a 1.8 V figure. Proposal: keep the budget at typical and record these; the
leakage at ff_hot is the known open observation in doc/design_notes.md (longer channels or a
supply switch on the last stages).

**Asleep at the fast corners.** The buffer leaks 255 nA at ff, 1.5 V, 70 C and 768 nA at ff, 1.98
V, 70 C (input low), against 0.5 nA or less for the canary at every crossing. The sleep_current
row is set at 27 C only (6.5 nA whole chip at tt).

**The clock bench's edge time is the time step.** The buffer bench, at a 20 ps maximum step, gives
CLK 10-90% edges of 0.055..0.123 ns into 150 fF. The clock bench's edge_ns (1.23 ns at tt in the
README) comes from a run with a 2 ns maximum step: in the waveform clock.dat of `signoff sim
signoff/gyrotrack.toml clock --corner tt` (run on 2026-12-20, schematic), CLK goes from 0.01 V to
1.73 V between two time points 1.56 ns apart, and the 1.23 ns is the interpolation across that
step. No row reads edge_ns; the README's "CLK 10-90% rise 1.23 / 1.55 / 1.61 ns" should be
replaced by the buffer bench's figures.

## Not run

- The boost and discharge cells have no bench of their own here: they are run through the
  mismatch bench's block runs (nominal) and as loads in the canary and vco benches.
- gt_oscout is run only as OSC's load (TEST low).
- No whole-generator bench (clock, wake, trim) was run at the crossings.

# gyrotrack reference manual

Switching-clock generator for the on-chip switched-capacitor converter of a millimetre-scale,
duty-cycled sensor node. SKY130, 1.8 V devices, supply 1.5 to 1.98 V, 0 to 70 C. On wake it runs
the converter clock CLK at a trimmed 7.5 times a canary ring oscillator (OSC) that replicates the
processor clock, by canary-synchronized V_CTRL boosting used as a charge-balance frequency-locked
loop, and raises the multiple as the canary slows. A production test mode counts CLK over 64
canary cycles so that a tester can pick the trim code.

The whole IP is drawn as one macro, gyrotrack (layout/gyrotrack.py; "Macro" below): the loop core
(boost cell, discharge cell, VCO and start preset: gt_core, layout/gt_core.py), the canary, the
output buffer and the test output gate, each by its own script, placed and routed in one top cell,
checked in both DRC decks and in Magic and netgen (the kit's implant enclosures nsd.5a and psd.5a,
which the KLayout deck lacks, by tools/implants.py), and simulated as its extraction (capacitance
only) in every whole-generator bench; the test mode is RTL taken through the kit's stock OpenROAD
flow on its own. Unless a line says otherwise, each figure comes from `bash .ci/run`
on a fresh clone of main at commit 165242e (2026-12-22 from 01:05 UTC: `signoff run` on
signoff/gt_core.toml, signoff/gyrotrack.toml and signoff/gyrotrack_macro.toml), on the layout
before its row taps were redrawn at 9283122 (nsd.5a, psd.5a); the behavioural view is fitted to
these figures. The README's results give the runs on the present layout: there the ratios,
currents, times and pulse widths move by under 3% (supply_current 9.73 against 9.47 uA), but for
the settle time at tt (9.31 against 8.31 us, one canary cycle); the overshoot and drift figures,
all under 0.9%, and model_agreement (0.79 against 0.82% at tt) move more. Each figure names its
source:

- **extracted**: the whole IP as drawn, the macro's matched extraction (flat, C only);
- **core alone**: the extracted gt_core with OSC from a source through 1 kOhm and the buffer's
  extraction into 150 fF;
- **schematic**: gt_vco's own netlist (vco bench);
- **model**: model/gyrotrack_model.py fed from block runs at the corner, back-annotated with every
  capacitor of the extracted core (model bench);
- **mismatch bench**: the same model fed from block runs of one mismatch sample each, with the
  drawn core's extracted capacitance on the blocks.

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, resistors and capacitors high), ff_hot
(ff, 1.98 V, 70 C, resistors and capacitors low).

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.5 .. 1.98 V | one ground; the substrate is VSS |
| WAKE | in | CMOS, VDD | high: run; low: stop with CLK low, VCTRL reset, leakage only |
| IREF | in (current) | into an NMOS diode through a switch, near 0.6 V awake; open asleep | canary reference: 200.8 / 168.8 / 244.4 nA give 1 MHz at tt / ss_cold / ff_hot, 20.1 nA gives 100 kHz at tt (the drawn canary's extraction, calibrated alone in the trim and wake benches at 5541ccf; its netlist needs 147 / 116 / 184 nA: each ring node carries about 2 fF of wire); asleep the pin is open and rises to its source's compliance, so the source must tolerate an open load (any current mirror output does) |
| IUPREF | in (current) | into an NMOS diode through a switch; open asleep | 10 nA; I_UP = IUPREF / 5; open asleep as IREF |
| TRIM3..0 | in | CMOS, VDD, static | C_UP = 10 units + the code's bits against C_DN = 6 units |
| CLK | out | rail to rail | converter clock into 150 fF; low while stopped |
| TEST | in | CMOS, VDD | high: OSCT carries the canary clock and the test mode leaves reset |
| OSCT | out | rail to rail | OSC AND TEST, the test mode's window clock (drives about 50 fF) |

Test mode pins (rtl/gt_testmode.sv, sky130hd logic on the same supply): RST_N, START, LOAD, SCK in,
SDO out, CMOS levels; the test mode also takes TEST, OSCT and CLK. See "Production test mode".

## Operation

Each canary cycle first charges C_UP's top plate X to VDD, then shares X onto VCTRL (C_CTRL,
19.4 pF); each VCO cycle charges C_DN to VCTRL and empties it to VSS; I_UP adds a small constant
charge. At balance

    fVCO / fOSC = (C_UP / C_DN) (VDD - V_CTRL) / V_CTRL + I_UP / (fOSC C_DN V_CTRL)

The VCO runs with V_CTRL in subthreshold, so a slower canary settles V_CTRL lower and the ratio
grows. Each boost moves V_CTRL by about 10 mV, so fVCO within one canary cycle swings by some
+-15..20%: the technique's own ripple. Every ratio in this manual is averaged over whole canary
cycles from timed edges.

**Wake.** From WAKE rising the start preset gt_start lifts V_CTRL while a replica of the VCO's
starving nmos carries less than IREF/4, taken from the canary's pmos bias: about 4 uA (some
200 mV/us) at 1 MHz and a tenth of that at 100 kHz, easing off over the last tens of mV. IREF sets
the canary's rate and the replica's trip alike, so the preset stops some 20..40 mV under the
balance of the canary rate in use, at 100 kHz as at 1 MHz, and the loop closes the rest without
running past its final rate (rows wake_fast, wake_slow, wake_peak, wake_runt). The preset has no
state: it acts whenever V_CTRL is under its trip and the canary runs, and adds nothing above it.
I_UP's mirror rests at VDD asleep and comes on by IUPREF's own copy about 12 us after the wake (a run before the kick, design notes, whole generator 6; not measured again)
(about 1% of the charge at 1 MHz, a tenth at 100 kHz), with no kick to add charge.
**Glitches and the shortest sleep.** WAKE low for any time while CLK is low reaches the VCO's
enable latch: the clock stops low, VRUN falls and V_CTRL's reset starts; when WAKE returns the ring
restarts from the V_CTRL left, and the preset lifts V_CTRL back to its trip if it fell under it.
A short WAKE pulse thus ends in a clean stop and restart, with fVCO at or below its settled value
and no runt (rows glitch_peak and glitch_runt: 3, 10 and 20 ns in CLK's low phase); while CLK is
high a pulse that ends before the clock's next low does not stop the clock. The boost's phases
follow OSC alone (the canary ends its own high phase and rests low asleep), so a glitch cannot
start a second share in a canary cycle; the canary pauses for a glitch that comes while OSC is low. WAKE low for 2 us or more is a
sleep: the clock stops low, V_CTRL is reset to under 5 mV and the next wake is a cold one (the
wake bench sleeps exactly 2 us before its cold wake).
**Power-up.** A supply ramp with WAKE high starts as a wake: no flag to come up in a wrong state
(rows powerup_settle and powerup_runt, VDD from 0 in 10 us).
**Sleep.** WAKE falling lets the running CLK phase finish, stops the clock low and then resets
V_CTRL; if WAKE falls before the VCO's first edge, a weak pull-up on V_CTRL ends the stalled
ring's last pulse first. Asleep every node rests at a rail, IREF and IUPREF are open (no reference
current) and the pfets that are off asleep are drawn at L = 0.2 against subthreshold leakage.

## Results

From `bash .ci/run` on a fresh clone at 165242e (README, results), each corner at its own trim
code (5 / 13 / 2), found in each bench's own run as a tester would:

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| ratio_1mhz: fVCO/fOSC at 1 MHz, own code | 6.75 .. 8.25 | 7.357 | 7.595 | 7.687 | extracted (trim) | met |
| ratio_rise: 100 kHz over 1 MHz, same code | 10 .. 60 % | 31.7 % | | | extracted (trim) | met |
| wake_settle: within 10% of final after a cold wake | <= 100 us | 8.31 us | 9.55 us | 11.13 us | extracted (wake) | met |
| loop_stability: overshoot after 1 MHz -> 500 kHz | <= 20 % | 0.30 % | 0.58 % | 0.66 % | extracted (wake) | met |
| mismatch_yield: held after own trim, 40 seeds | >= 0.975 | | 1.000 | | mismatch bench | met |
| untrimmed_spread (reported): sigma/mean | - | | 0.41% | | mismatch bench | reported |
| vco_low: f at VCTRL = 0 | <= 100 kHz | 1e+04 Hz | 1e+04 Hz | 1e+04 Hz | schematic (vco) | met |
| vco_high: f at VCTRL = VDD | >= 10 MHz | 2.200e+08 Hz | 1.048e+08 Hz | 3.235e+08 Hz | schematic (vco) | met |
| supply_current: VDD pin, 1 MHz canary, trimmed | <= 12 uA | 9.47 uA | | | extracted (clock) | met |
| model_agreement: model against transistors, same code | <= 5 % | 0.82 % | 1.27 % | 0.95 % | model / core alone (model) | met |
| clock_tt: ratio at the default code 5 | 6.75 .. 8.25 | 7.335 | | | extracted (clock) | met |
| clock_duty: CLK duty into 150 fF, trimmed | 40 .. 60 % | 48.6 % | 45.3 % | 44.7 % | extracted (clock) | met |
| sleep_current (stretch): VDD pin asleep | <= 50 nA | 0.400 nA | | | extracted (sleep) | met (stretch) |
| jitter (stretch): period jitter, estimate from .noise | reported | 248 ps | 252 ps | 234 ps | model (.noise estimate) | reported |
| core_area (stretch) | reported | 29574 um2 | | | layout | reported |
| logic_bench: test-mode bench failures | 0 | 0 | | | RTL (Icarus) | met |
| logic_checks | >= 10 | 162 | | | RTL (Icarus) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL (Icarus) | met |
| flow_violations: routed test mode | 0 | 0 | | | ORFS sky130hd | met |
| flow_slack_slow | >= 0 ns | 1.085 ns | | | OpenSTA, routed | met |
| flow_slack_fast | >= 0 ns | 0.217 ns | | | OpenSTA, routed | met |
| flow_derate | >= 5 % | 5 % | | | OpenSTA | met |
| sleep_stop (project row, R4) | <= 1000 ns | 467 ns | 764 ns | 431 ns | extracted (sleep) | met |
| sleep_early_stop (project row) | <= 15 us | 3.92 us | 11.23 us | 2.04 us | extracted (sleep) | met |
| sleep_total (project row): every pin asleep | <= 50 nA | 0.406 nA | 0.405 nA | 4.505 nA | extracted (sleep) | met |
| wake_fast (project row): settle from a cold sleep, 1 MHz | <= 20 us | 8.31 us | 9.55 us | 11.13 us | extracted (wake) | met |
| wake_slow (project row, R17): settle from a cold sleep, 100 kHz | <= 20 cycles | 9.1 | 8.3 | 10.9 | extracted (wake) | met |
| wake_peak (project row, R17/R18): largest per-cycle fVCO over final, 1 MHz and 100 kHz | <= 1.2 | 1.007 | 1.006 | 1.010 | extracted (wake) | met |
| wake_runt (project row, R17): narrowest CLK pulse after a cold wake | >= 30 % | 40.1 % | 35.0 % | 39.1 % | extracted (wake) | met |
| wake_min_pulse (project row): narrowest CLK pulse after a cold wake, 1 MHz | >= 40 % | 41.2 % | 37.3 % | 39.1 % | extracted (wake) | pending (signoff/pending) |
| glitch_peak (project row, R19): WAKE low 3, 10, 20 ns | <= 1.2 | 0.956 | 1.006 | 0.992 | extracted (wake, glitch deck) | met |
| glitch_runt (project row, R19) | >= 30 % | 44.7 % | 37.8 % | 40.2 % | extracted (wake, glitch deck) | met |
| powerup_settle (project row, R20): VDD from 0 in 10 us, WAKE high | <= 30 us | 7.08 us | 8.67 us | 8.71 us | extracted (sleep) | met |
| powerup_runt (project row, R20) | >= 30 % | 40.4 % | 36.9 % | 39.3 % | extracted (sleep) | met |
| testmode_count (project row) | <= 1 count | 0.26 | | | extracted + RTL in d_cosim (testmode) | met |
| model_rise (project row) | 10 .. 60 % | 32.9 % | | | model | met |
| core_ratio (project row, gt_core.toml) | 6.75 .. 8.25 | 7.336 | 7.591 | 7.673 | core alone | met |
| core_settled (project row, gt_core.toml): last 10 cycles against the 10 before | <= 0.5 % | 0.300 % | 0.058 % | 0.102 % | core alone | met |
| macro_ratio (project row, gyrotrack_macro.toml): fCLK/fOSC of the drawn macro, 1 MHz set in the run, own code | 6.75 .. 8.25 | 7.355 | 7.603 | 7.681 | extracted (macro) | met |
| macro_settled (project row, gyrotrack_macro.toml): last 10 cycles against the 10 before | <= 0.5 % | 0.167 % | 0.003 % | 0.133 % | extracted (macro) | met |
| macro area (reported) | - | 32271 um2 | | | layout (gyrotrack_macro.toml) | reported |
| beh_failures (project row): behavioural view against the transistor figures | 0 | 0 | | | behavioural model (Icarus) | met |

The trim bench searched codes 5, 6, 7 at tt (7.357, 7.735, 8.160), 7, 12, 13 at ss_cold (5.784,
7.262, 7.595) and 7, 1, 2 at ff_hot (10.400, 7.199, 7.687), none clamped, and ran its 100 kHz cold
wake at its printed code (review R15). CLK edge into 150 fF over the clock bench's last canary
cycles: rise 0.096 / 0.171 / 0.078 ns, fall 0.064 / 0.090 / 0.057 ns. glitch_peak under 1 marks a
dip: over the 7 us after a 20 ns WAKE glitch no canary cycle reaches the settled fVCO, the fastest
at 0.862 / 0.963 / 0.720 of it: the glitch stops the canary through its sleep gate for one cycle
(signoff/pending, glitch_dip). The narrowest CLK pulse after
a cold wake misses 40% of the settled period at ss_cold and ff_hot, in steady state (the start
stops below balance and gives no narrower pulse).


## Model and jitter

The model bench runs, at each corner, block decks of the boost cell (charge of one canary cycle
for every code at V_CTRL points about the balance, I_UP), the discharge cell (charge per VCO
cycle) and the VCO (f against V_CTRL, loaded by the discharge cell and the buffer), each with every
capacitor of the extracted core placed on its own nets; it solves the balance by bisection, picks
the code nearest 7.5 (clamped to 0..15), predicts the ratio at 1 MHz and at 100 kHz, and in the
same run simulates the extracted core alone at that code with OSC from a 1 MHz source and IBP
from a bench pmos diode at the corner's 1 MHz IREF (the core bench's deck). The core alone stands
in for the whole generator: at tt and code 5 it reads 7.342 (the model bench's core run in the CI
run at 165242e) against the whole IP's 7.357 (trim bench, same run).

**Period jitter is an estimate from .noise**, since ngspice has no periodic noise analysis and its
devices are silent in transient: at the model's V_CTRL one VCO stage is held at the crossing of
each of its edges, .noise gives the noise current on its output, the charge it gathers over one
stage delay over the edge's current is the edge's time error, and the ten edges of a period add in
power. Held so, the stage draws more current than in the running ring, which puts the estimate
low; one stage stands for the larger first and last ones, which puts it high.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code (model's choice) | 5 | 12 | 1 |
| ratio at 1 MHz: model / extracted core alone | 7.402 / 7.342 | 7.338 / 7.246 | 7.251 / 7.183 |
| V_CTRL at 1 MHz: model / core | 0.476 / 0.479 V | 0.514 / 0.518 V | 0.428 / 0.431 V |
| ratio at 100 kHz, model (rise over 1 MHz) | 9.835 (+32.9%) | 9.659 (+31.6%) | 10.181 (+40.4%) |
| V_CTRL at 100 kHz, model | 0.406 V | 0.441 V | 0.355 V |
| period jitter of CLK, estimate from .noise | 248 ps | 252 ps | 234 ps |

From the model bench in `.ci/run` on a fresh clone at 165242e. The model picks the code nearest
7.5 by its own ratios, 12 at ss_cold and 1 at ff_hot, where the whole IP's trim bench picks 13 and
2 from its transistor runs (the two lie either side of 7.5). At tt the rise the model predicts
(32.9%) sits beside the trim bench's on transistors (31.7%, same run). Back-annotation matters: the same model on the schematic blocks alone missed the
extracted core by 3.2% at tt, 4.5% at ss_cold and 5.8% at ff_hot (design notes, model).


## Production test mode

A synthesisable block beside the analog core, in the sky130hd cells, that counts CLK's rising
edges over exactly 64 OSCT cycles so that a tester can pick the trim code. Three asynchronous
domains: CLK (the counted clock, constrained at 25 ns), OSCT (the window, 500 ns) and SCK (the
tester's shift clock, 100 ns). RST_N low or TEST low clears every domain at once; each domain
leaves reset on two edges of its own clock.

| pin | dir | domain | function |
|---|---|---|---|
| TEST | in | - | high: OSCT runs (gt_oscout) and the test mode leaves reset; low: held in reset |
| RST_N | in | - | active-low reset, asynchronous assert, released in each domain by its own clock |
| CLK | in | CLK | the converter clock, counted (VCO in the RTL) |
| OSCT | in | OSCT | the canary clock while TEST is high (OSC in the RTL) |
| START | in | OSCT, SCK | a rising edge clears the count and opens a new window; high for at least two canary periods, low for at least four before it rises again. One OSCT rising edge that sees START high is enough: from it a busy state holds until the edge after the one that clears DONE, so VALID reads low from START's rise until the new window's DONE (design review R21) |
| LOAD | in | SCK | high over at least three SCK rising edges (five for the first LOAD after a reset): the frame loads on each from the third on |
| SCK | in | SCK | shift clock, up to 10 MHz; may stop low between bursts; during LOAD at least twice the canary frequency |
| SDO | out | SCK | frame, MSB first: VALID after LOAD's last rising edge, then one bit after each SCK rising edge; read on the falling edge |

**Frame (13 bits, MSB first), then zeros:**

| bit | 12 | 11 | 10 .. 0 |
|---|---|---|---|
| field | VALID | OVERFLOW | COUNT |

COUNT is the number of CLK rising edges in 64 canary periods: 480 at a ratio of 7.5, 432 at 6.75,
528 at 8.25, +-1. It saturates at 2047 with OVERFLOW set. A frame with VALID low is all zeros:
no window has finished since the last START (a LOAD inside a window, or right after START), the
CLK domain never acknowledged the window's end (a stopped or very slow clock; design review R8),
or LOAD spanned too few SCK rising edges. A frame with VALID high always holds the whole count of
a finished window.

**Sequence.** SCK need not run outside the frame's burst: a tester may gate it (rest it low) from
reset on, through START and the window, and between frames; START, the window and reset need no
SCK edge.

| step | what the tester does | timing |
|---|---|---|
| 1 | raise TEST, release RST_N, let the loop settle | wake_settle: at most 100 us (about 40 us on the typical part) |
| 2 | raise START, then lower it | high for at least two canary periods (a slow canary may see it on one OSCT edge only; the busy state covers that); from START's rise every frame reads VALID low until step 3's DONE |
| 3 | wait for the window and DONE | the window opens on the 4th OSCT rising edge after START's rise and closes on the 68th; DONE rises on the 71st with CLK from 6.75 to 40 x fOSC, later with a slow CLK (73rd or 74th at 0.6 x, 91st at 0.05 x: its acknowledge takes two CLK periods): at a ratio near 7.5 wait at least 72 canary periods from START's rise to LOAD's first SCK edge (the generator bench waits 75, the logic bench 85) |
| 4 | raise LOAD with SCK low, give five SCK rising edges, lower LOAD on the fifth falling edge | the last three LOAD edges within one canary period (SCK at 2 MHz or more with a 1 MHz canary) |
| 5 | read VALID on that falling edge, then 12 more rising edges, reading OVERFLOW and COUNT[10:0] MSB first on their falling edges | SCK up to 10 MHz; SCK may stop anywhere in the frame, the shift register holds |
| 6 | a 13th shift edge puts out the zero fill; stop SCK; a second LOAD reads the same frame until the next START | - |

How the frame is loaded: the SCK domain samples DONE and START through two-flop synchronisers that
a gated SCK leaves at their levels from the last burst. So the frame loads only on LOAD's third SCK
rising edge and on each later one while LOAD stays high, when each synchroniser holds what it
sampled on the first; the one loaded last is shifted out. VALID is DONE as sampled there, unless a
START is pending (seen at the pin or busy in the OSCT domain, and DONE not yet cleared for it).
busy is START's first synchroniser stage in the OSCT domain, set on the first OSCT rising edge that
sees START high and held until the edge after the one that clears DONE, however soon START falls:
from START's rise until DONE is low, START at the pin or busy is high, and busy falls a canary
period after DONE. DONE rises only after the CLK domain has acknowledged the closed window, so the
count is already still; START clears it in the OSCT domain on the third OSCT rising edge after its
rise, and the count stays still for a canary period more, so a copy on the loading edge is always
whole. After RST_N or TEST rises, the SCK domain leaves reset on SCK's first two rising edges: with
SCK gated since, they are LOAD's first two, which is why the tester's LOAD spans five (three once
SCK has run since the reset). A LOAD over fewer edges shifts an all-zero frame.

- A LOAD whose first SCK edge comes after START's rise reads VALID low until DONE rises for the
  new window: while START is high, straight after it, and inside the window.
- A START that rises during LOAD: the frame is the previous window's frame if START rises after
  the third-last LOAD edge, all zeros if it rises before; the new window runs as usual.
- START held past its window's end: DONE rises as usual and a LOAD reads the new count.
- A START that rises less than four canary periods after the last one fell may be missed, or may
  let a LOAD read the previous window's frame before DONE falls. busy holds a START that one
  OSCT edge saw for three OSCT edges; with the canary 20% slow a START 4.01 us after such a
  one fell restarted the window (logic bench).
- After each code change, wait for the loop to settle before the next START. The code to pick is
  the one whose COUNT lies nearest 480 at the supply and temperature at which the part will run.

**Verification.** The self-checking bench (benches/logic/tb_testmode.sv, Icarus, around a model of
the ratio with asynchronous clocks, LOAD over five SCK edges) makes 162 checks (`make logic_tb` at
dae93e9, 0 failures). With a free-running SCK: ratios 7.5 at three start phases, 6.75 and 8.25, a
second LOAD of the same frame, slow clocks (0.6 and 0.05 x fOSC, LOAD inside and after the window),
a stopped clock, a clock stopping inside the window, START right after wake and right after reset
and wake, 31.9 and 40 (saturation), LOAD while and straight after a second START, a START held past
its window, reset and TEST low inside a window. With SCK gated (low between bursts of LOAD edges
and 13 shift edges, START and reset with SCK low): LOAD after a finished window (7.5, 8.25), 30 us
into a second window and after it, right after START held two canary periods (a random phase, and
START rising 1 ns after and 1 ns before an OSCT edge), while START is high 0.3 us after its rise,
START held past its window, START rising inside LOAD (after 1.3 and 3.7 SCK cycles), LOAD over
three edges and over two, SCK stopped inside a frame with a START in the pause, the first LOAD
after a reset (no START; after START; over three edges), a slow clock (0.6, inside and after the
window); and, with the canary 5% slow, START held 2.01 us so that one OSCT edge sees it, LOAD's
frame edge 30 ns after START falls, 1 ns either side of the second OSCT edge and 1 ns either side
of DONE's clearing (LOAD over three edges; over five with the third edge 30 ns after the fall), the
same 300 ns after the fall with the canary 20% slow, and a START 4.01 us after such a short one
fell (review R21); each case checks VALID and COUNT. The reset test (benches/logic/tb_reset.sv)
counts outputs left unknown after reset, with the clocks running and with SCK stopped through reset
and the window. After a reset the CLK domain leaves reset on the clock's own first two edges, so a
window opened before a freshly woken clock runs may miss those edges (the bench allows 3 below
there); wait for the loop to settle before START.

**On the generator.** The testmode bench runs the whole generator at tt, default code 5, with TEST
high and the RTL in ngspice's d_cosim (Icarus), through the tester's sequence above with SCK gated:
low from reset through START (60 us, two canary periods) and the window, then one 10 MHz burst from
135 us of five LOAD edges (the first two release the SCK domain's reset) and 13 shift edges, then
low. It read VALID 1, OVERFLOW 0, COUNT 474, against 474 CLK rising edges in the window and
64 x 7.4001 = 473.61 from the run's own timed edges: count_error 0.394 (row testmode_count <= 1),
18 SCK rising edges in the whole run (`signoff sim signoff/gyrotrack.toml testmode --corner tt` at
commit 452ebb8, 24 minutes of wall time beside other runs). That run used the RTL before the busy
state of R21 and has not been repeated on it.

**Implementation** (flow/, ORFS sky130hd, `make flow` at commit 8684c2e, with the busy state of R21): 56.18 x 56.18 um die (80% utilisation), no routing DRC, antenna or KLayout DRC violation; worst slack under a 5% derate 1.085 ns at ss, 1.44 V, -40 C (hold; setup 16.26 ns) and 0.218 ns at ff, 1.95 V, -40 C (hold; setup 23.31 ns); three asynchronous clock groups, the crossings bounded by max-delay. The flow took 106 s of wall time on two cores. Before R21 (4b8fab7): 56.51 um square, 1.078 and 0.216 ns, 208 s beside a testmode run.


## Trim

TRIM3..0 add 1, 2, 4 and 8 units to C_UP's base of 10 (C_DN is 6 units). On the drawn core each
bit's plate also carries its wiring, so the weights are not exactly binary; every step rises at
every corner. Ratio at a 1 MHz canary against code (model bench in the CI run at 165242e,
back-annotated with the extracted core):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.134 | 5.660 | 6.059 | 6.495 | 6.887 | 7.402 | 7.789 | 8.207 | 8.647 | 9.156 | 9.526 | 9.939 | 10.289 | 10.777 | 11.135 | 11.536 |
| ss_cold | 3.667 | 4.032 | 4.322 | 4.629 | 4.914 | 5.272 | 5.554 | 5.848 | 6.174 | 6.523 | 6.792 | 7.083 | 7.338 | 7.678 | 7.942 | 8.225 |
| ff_hot | 6.586 | 7.251 | 7.759 | 8.310 | 8.788 | 9.457 | 9.964 | 10.506 | 10.997 | 11.651 | 12.103 | 12.623 | 13.043 | 13.678 | 14.120 | 14.628 |

Steps run from +3.2% to +7.6% except 0 to 1 (+10.0..10.2%), whose bit carries about 5 fF of
fixed wiring. The trim's room (how far every code's ratio may still move before an end code leaves
the window): up 61 / 125 / 25% before code 0 passes 8.25, down 41 / 18 / 54% before code 15 falls
below 6.75 at tt / ss_cold / ff_hot. The test mode's count is 64 x the ratio, so the tester picks the code
whose count lies nearest 480. A code holds the ratio within 7.5 +- 10% only at the supply and
temperature at which it was picked. With a held code the ratio moves with supply and temperature
and can leave that window at either end of the supply range. The code must therefore be picked at
the supply and temperature of use.


## Behavioural view

rtl/gyrotrack_beh.sv is a behavioural model of the whole macro for the digital side's simulations
(module gyrotrack, pins in cells/gyrotrack.spice's order; Icarus, `-g2012 -I rtl`; not
synthesisable). The canary's period cannot come from IREF there: it is the parameter T_OSC_NS
(default 1000 ns, `+gyrotrack_t_osc_ns=N` for every instance), held to the specification's
100 kHz .. 1 MHz (outside it the model stops with $fatal); CORNER (tt, ss_cold, ff_hot,
`+gyrotrack_corner=`) picks a corner's figures. CLK runs at the model's ratio for the TRIM code and
canary rate: the balance of "Operation", solved by bisection, with f_VCO exponential in V_CTRL and
each code's C_UP/C_DN and I_UP/C_DN fitted by tools/beh_table.py to the model and trim tables
above (run 165242e) into rtl/gyrotrack_beh_table.svh (tests/test_beh.py holds it equal to the
generator's output and the Verilog's ratio to the Python model's): 7.402 at 1 MHz and 9.835 at
100 kHz at tt, code 5. After a cold wake CLK's frequency rises exponentially from zero and comes
within 10% of its final value after the wake bench's settle time (8.31 canary cycles at 1 MHz and
9.08 at 100 kHz at tt, linear in log fOSC between); the duty is clock_duty's (48.6% at tt); WAKE
falling lets the running CLK phase and the canary's high half finish, then both rest low; WAKE low
for under 2 us restarts from the frequency held; OSCT is OSC AND TEST. VDD, VSS, IREF and IUPREF
are not read. Not modelled: supply and temperature inside a corner, V_CTRL, the boost ripple
(fVCO +-15..20% within a canary cycle: CLK's period is even here), jitter, mismatch, the part's
later first edges (after 2.5..4 canary cycles of preset ramp; here within about one), a canary
that changes rate while awake, power-up, sleep current, and the test mode (rtl/gt_testmode.sv).
Its bench, benches/logic/tb_gyrotrack_beh.sv (`make beh_tb`, bench beh, row beh_failures),
checks it against the transistor figures of run 165242e: the settled ratio within 2% of
ratio_1mhz at each corner's code and of 7.357 x 1.317 = 9.69 at 100 kHz (ratio_1mhz times
ratio_rise: the manual gives no 100 kHz ratio on transistors itself), duty and settle times, the
wake_fast and wake_slow limits, CLK low asleep, the stop within 1 us, no pulse under 40% of the
period after settling or around a WAKE glitch, OSCT low with TEST low and at the canary's rate
with TEST high; it printed checks = 25, failures = 0 on the figures of 165242e (beh_failures 0 in
the fresh-clone CI runs at 8a93b30 and 79ff235).

## Curves

Each plot names its run in doc/plots/README.md. The ratio, fVCO and mismatch curves were made by
`make plots` before the start-up assist, the reference switches, the long-channel sleep pfets and
the start preset (2026-12-21 before 05:30 UTC) and were not made again; wake_tt.png shows a 1 MHz
wake with the first-edge ramp that the preset replaced. start_tt.png is the preset: VCTRL and fVCO
after a cold wake at 1 MHz and at 100 kHz, against canary cycles, from the wake bench at tt (code
5, extracted core): the two rates come within 10% after about 11 canary cycles alike, and no
cycle runs above 1.007 of its final value.

![Cold wake at 1 MHz and 100 kHz, tt](plots/start_tt.png)

![Ratio against canary frequency](plots/ratio_fosc.png)

![fVCO against VCTRL](plots/vco_vctrl.png)

![Wake at tt, first-edge ramp](plots/wake_tt.png)

![Mismatch after trim](plots/mismatch_ss_cold.png)

![Layout of gt_core](plots/layout_gt_core.png)

## Macro

gyrotrack as one hard macro: build/gds/gyrotrack.gds (`make layout`, layout/gyrotrack.py), its
abstract build/lef/gyrotrack.lef (`make lef`: Magic's `lef write -hide`, so every layer under the
pins is one obstruction), its extraction build/extracted/gyrotrack.spice (`make extract`, flat,
capacitance only, the schematic's port order). None of these is committed; the make targets
rebuild them from the scripts. Every port is a met3 pin at the macro's edge: the signals at the
top, VDD along the left edge, VSS at the bottom. The table below is printed by `python3
tools/lef_pins.py` from the LEF that `make lef` wrote at 5541ccf (generated, not edited; LEF
coordinates, origin at the macro's lower left):

Macro 282.235 x 114.340 um (32271 um2), origin at its lower left.

| pin | what | layer | x0 .. x1 (um) | y0 .. y1 (um) |
|---|---|---|---|---|
| VDD | supply | met3 | 0.000 .. 2.000 | 80.820 .. 94.860 |
| VSS | ground | met3 | 3.500 .. 5.500 | 0.000 .. 65.885 |
| WAKE | input, run while high | met3 | 27.700 .. 28.300 | 113.340 .. 114.340 |
| IREF | reference current in | met3 | 26.700 .. 27.300 | 113.340 .. 114.340 |
| IUPREF | reference current in (I_UP) | met3 | 21.385 .. 21.985 | 113.340 .. 114.340 |
| TRIM0 | input, trim bit 0 | met3 | 209.855 .. 210.455 | 113.340 .. 114.340 |
| TRIM1 | input, trim bit 1 | met3 | 211.315 .. 211.915 | 113.340 .. 114.340 |
| TRIM2 | input, trim bit 2 | met3 | 212.775 .. 213.375 | 113.340 .. 114.340 |
| TRIM3 | input, trim bit 3 | met3 | 214.235 .. 214.835 | 113.340 .. 114.340 |
| CLK | output, converter clock | met3 | 144.670 .. 145.670 | 87.815 .. 114.340 |
| TEST | input, test mode | met3 | 217.700 .. 218.300 | 113.340 .. 114.340 |
| OSCT | output, canary while TEST is high | met3 | 225.270 .. 225.870 | 113.340 .. 114.340 |

Floorplan (doc/plots/layout_gyrotrack.png): the core across the macro with C_CTRL's plates below
its rows and the C_UP/C_DN array over its switches; one row of blocks over the core's left part,
clear of the array, on shared rails: the canary (58 x 12 um, its ring folded over two regions),
then the output buffer mirrored so that its input faces the core's VCO track; the test-clock gate
over the core's right part beside OSC. VSS runs on a met3 spine at the left edge (the core's n
rail and the block row's VSS rail), VDD on a met1 spine beside it. Signals leave the blocks on
met2 stubs, rise on met3 columns (the core's ports are landed on from above where none of its
met3 lies) and cross on met4 in a corridor over everything, OSC and the canary's bias IBP with a
VSS line between them. Wires in the extraction (at 5541ccf): OSC 27.9 fF, VCO 8.9 fF, CLK 13.7 fF.

![the macro as drawn](plots/layout_gyrotrack.png)

## Layout

Areas (bounding boxes, signoff's area figures in the CI run at 165242e): the macro gyrotrack 32 271 um2
(282.2 x 114.3 um), gt_core 29 574 um2, gt_canary 688 um2 (58.2 x 11.8 um, its ring folded over
two regions so that each ring node carries about 2 fF of wire), gt_buffer 154 um2 (15.4 x 10.0 um,
the last stage 6 x 2.5 um nmos and 10 x 3.6 um pmos fingers, OUT on a 0.8 um strap), gt_oscout 46
um2 (4.6 x 10.0 um). Each block is checked alone and in the macro.

gt_core (28 928 um2 before its trim inputs were run on past the array for the macro's pins;
27 466 um2 with the first-edge ramp in place of the start preset): the C_UP and C_DN units in one array with a ring of
dummies over the switches, C_CTRL's ten 31 x 31 um MIM plates below, the VCO's starver and its
mirror interdigitated, the blocks in six regions (the start preset the last, at the right end),
every port labelled in the top cell. The array is
common-centroid by index (each group symmetric about B0); in microns the columns' channels are as
wide as their tracks, so the centroids lie off B0's centre in x by B2 +1.20, B3 +1.60, X +0.80 and
Y +0.27 um, B0 and B1 0, every group 0 in y (printed by the layout script on each build, held
within 2 um; review R16). Checked by signoff (KLayout's and Magic's DRC decks, Magic and netgen
LVS, capacitance extraction), and for nsd.5a and psd.5a by tools/implants.py. Its wiring lowers
the ratio at a given code against the schematic (X carries about 22.6 fF of wire against the
plan's 3.8 fF); the trim takes it up.


## Not characterised

- The test mode's cells are not drawn into the macro: it is placed and routed on its own (the
  flow bench), beside the macro on the digital side.
- Wire resistance: the extraction is capacitance only (Magic's "c"). Not simulated: by the sheet
  resistance in Magic's sky130A technology file (0.047 ohm a square on met3 and met4) a 0.4 um track has about 0.12 ohm a
  micron, some 30 ohm along OSC's 250 um against drivers of kilohms; via resistance is not
  estimated.
- No periodic noise analysis: jitter is the estimate above; ngspice's transient has no noise.
- The canary's own mismatch is not in the mismatch row: once IREF is calibrated to 1 MHz only
  OSC's duty is left, which scratch runs found to move the ratio by under 0.1%.
- The test mode's flow corners are the kit's sky130hd views (ss 1.44 V -40 C, ff 1.95 V -40 C);
  there is no view at 1.98 V, which the 5% derate covers.
- Crossings of the specification's ranges run on the schematic blocks, not on the drawn core
  (doc/crossings.md).


gyrotrack: design review table
==============================

The plan's design review (one round, before any design work) found R1 to R10; a second set of
cases, S1 and S2, came from a later reading of the plan and the specification; a review of the
landed design (main at b70dbf4) found R11 to R16; a review of the start-up assist (main at
372d326) found R17 to R21. Each finding is
kept here with its failing case, its severity, the fix taken, the test or run that covers it, and
its result so far. Results name the run that made them; "extracted core" means the whole generator with gt_core
from its matched extraction and the other blocks as hand-written netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - result so far
   * - R1
     - Trim range: a C_DN that is not a whole number of units cannot close both ends; 7 or 8
       units leave the slow, cold corner short of 7.5 even at code 15, or without the two spare
       codes mismatch needs.
     - serious
     - C_DN = 6 units; C_UP = 10 + binary 1, 2, 4, 8 units (k = 1.67 .. 4.17). The VCO is sized
       so that V(7.5 MHz) <= 0.515 V at ss_cold and >= 0.36 V at ff_hot; the vco bench prints
       that voltage and the code it needs.
     - vco bench (vctrl_7m5_v, code_needed, every corner); trim bench (ratio, code, clamped,
       every corner)
     - signoff run at 39637b8, whole generator with the extracted core: trim chose code 5 (7.390) at tt, 13 (7.579) at ss_cold, 2 (7.729) at ff_hot, none clamped; the drawn core needs about one code more than the schematic (11 -> 13 at ss_cold), leaving two codes above it, and ff_hot keeps one or two below (model: code 1 gives 7.290, code 0 6.589). vco bench (schematic VCO): V(7.5 MHz) 0.489 V at ss_cold (code 11.8), 0.401 V at ff_hot (code 1.4). Met; the drawn array's trim steps are in doc/datasheet.md (trim).
   * - R2
     - I_UP at 5% of the 1 MHz boost charge would be about half the boost charge at 100 kHz and
       push the 100 kHz ratio 72..83% above the 1 MHz one (limit 60%).
     - serious
     - I_UP = IUPREF/5 = 2 nA, about 1% of the typical 1 MHz boost rate; cut while VRUN is low.
     - trim bench at tt (rise_pct)
     - same run: rise_pct 32.3% at tt (code 5: 7.390 at 1 MHz, 9.777 at 100 kHz), extracted core; the model bench predicts 32.5% (model_rise). Met.
   * - R3
     - A ring starved on the NMOS side only has slow falls and fast rises: duty 61..73%.
     - serious
     - The VCO's PMOS starvers are biased from a mirror of a VCTRL-gated NMOS, so rise and fall
       currents match.
     - vco bench (duty_pct at every corner); clock bench (clock_duty)
     - same run: duty at the buffer output 48.6 / 50.0 / 44.2% at tt / ss_cold / ff_hot (clock bench, extracted core). Met.
   * - R4
     - Sleep entry race: resetting VCTRL on the raw WAKE while the clock is high freezes the
       starved ring mid-swing, leaves CLK high asleep and draws crowbar current.
     - serious
     - The VCO's enable latch is transparent only while its clock is low; VRUN (enable OR clock)
       falls only after the clock has stopped low, and the VCTRL reset and I_UP act on VRUN. A
       weak pull-up on VCTRL while WAKE is low and VRUN still high ends a ring stalled early in
       the wake ramp.
     - sleep bench: WAKE falls once in each CLK phase (stop_ns), then idle current (idd_na);
       sleep_early bench: WAKE falls 5 us after a wake (stop_us)
     - same run: the clock stops low and the rails settle 454 / 779 / 330 ns after WAKE falls (sleep_stop); idle current 6.4 nA at tt. WAKE falling 5 us into the wake ramp, before the VCO's first edge, first left the loop awake 1.1 ms (design notes); with the stop pull-up on VCTRL it stops in 3.3 / 10.0 / 1.8 us (sleep_early bench, project row sleep_early_stop <= 15 us). Met.
   * - R5
     - Loop gain: with 15 pF on VCTRL the per-cycle gain reaches 0.52..0.56 at the slow corner.
     - minor
     - C_CTRL = 10 MIM plates of 31 x 31 um, 19.4 pF at typical (17.3 pF at low cap).
     - wake bench (overshoot_pct after a 1 MHz to 500 kHz canary step)
     - same run: overshoot 0.41 / 0.36 / 0.51% after the step; settling after wake 41.0 / 51.1 / 34.9 us. Met.
   * - R6
     - CPU: the first budget left out several runs; the real total is about 200 CPU-minutes.
     - minor
     - Each bench's CPU is measured and kept in the README; faults aim at the cheapest row.
     - CI wall time; README CPU table
     - same run: each bench's time in the README; the spec group took 1264 s of wall time on 8 cores and its three faults 155 s; the trim bench calibrates IREF on the canary alone (8.2 min at tt, was 22.9); whole-generator runs stay at the 2 ns step (design notes, set-up 5).
   * - R7
     - A PMOS reference diode on the IP's VDD pin would put the bench's reference current into
       the measured supply current.
     - minor
     - IREF and IUPREF are pushed by the bench into NMOS diodes inside the IP; every mirror branch
       from VDD is the IP's own and is counted.
     - clock bench (idd_ua at the VDD pin)
     - same run: 9.10 uA at the VDD pin at tt with IREF and IUPREF from the bench's own sources (extracted core). Met.
   * - R8
     - Test mode: DONE timed in the OSC domain alone lets LOAD copy a moving or stale count when
       the VCO is slow or stopped.
     - minor
     - DONE needs the OSC-side timer and an acknowledge from the VCO domain; START clears the
       count; VALID and OVERFLOW are shifted out with it.
     - logic_tb cases: slow VCO (0.6 and 0.05 x fOSC, LOAD inside and after the window), stopped
       VCO, VCO stopping inside the window, START right after wake and right after reset and
       wake, saturation (ratio 31.9 and 40); testmode bench (whole generator, d_cosim)
     - ``make -s logic_tb`` (signoff run at 39637b8): checks 60, failures 0. A copy of the RTL with DONE from the
       OSC timer alone gave failures 2 (stopped VCO; VCO stopping inside the window), so the
       cases catch the fault the finding describes. testmode bench (same run, tt, whole generator with
       the extracted core, TEST high): VALID 1, count 474 against 473.60 from the run's own
       edges; 474 against 473.61 with START held two canary periods (``signoff sim``, 05:30 UTC). Met.
   * - R9
     - Wake runts: as VCTRL ramps from 0 the first VCO edges are microseconds long; a plain
       restore could cross twice under noise.
     - minor
     - Schmitt restores in the VCO and the canary.
     - wake bench from sleep; the noiseless transient cannot show a double crossing, so the
       Schmitt trip levels are the evidence
     - Schmitt restores in gt_canary and gt_vco (block benches: canary trip levels 1.27 / 0.61 V at tt); the wake bench's transient shows no runt, but a noiseless transient cannot show a double crossing.
   * - R10
     - Benches that start awake start rings and latches from a DC point and may give no edge.
     - minor
     - Every whole-generator bench starts asleep (the VCO's enable latch set to 0) and raises
       WAKE through 1 kOhm with a 1 ns edge; a measurement that finds no edge fails the run.
     - clock, wake, sleep, trim benches; measurement tests (tests/test_measure.py)
     - signoff run at 39637b8: the clock, wake, sleep, sleep_early, trim and testmode benches each started asleep with the latch at 0 (the .ic names the extracted core's node), woke through 1 kOhm and found every edge they measure at tt, ss_cold and ff_hot; the measurement tests include inputs with no edge, which must raise and print nothing. Met.
   * - S1
     - The test mode needs OSC, but the top cell had no OSC output: on the built part nothing
       could clock the 64-cycle window.
     - serious
     - A buffered OSC output: the leaf block gt_oscout gives OSCT = OSC AND TEST, and the top cell gains the ports TEST and OSCT; the whole-generator benches hold TEST low and load OSCT with 50 fF, so OSC carries the gate's input load in every run. The test mode (a later step) takes OSCT and CLK.
     - clock, wake, sleep and trim benches (OSC loaded by gt_oscout); the test mode's own bench when it is built
     - fixed in the circuit (every whole-generator bench includes gt_oscout); the testmode bench clocks the test mode's window from OSCT with TEST high and reads 474 against 473.60 (signoff run at 39637b8, tt, extracted core). Met.
   * - S2
     - After a second START, a LOAD before the new window ends could copy the previous code's
       count still marked VALID, and the tester would pick the wrong code.
     - serious
     - Rule for the test mode: START clears VALID asynchronously in the SCK domain, and only the
       new window's completion sets it again.
     - logic_tb cases: LOAD while the second START is high, LOAD straight after it, then the
       new window's count
     - ``make -s logic_tb`` (signoff run at 39637b8): both LOADs shift an all-zero frame with VALID low, then
       the new window's count (432 at 6.75). Built then as a START synchronised into SCK that
       cleared VALID on its rising edge; since R11 (below) VALID is the synchronised DONE unless a
       START is pending, seen at the pin under LOAD's own SCK edges or in the OSCT domain until it
       has cleared DONE. The same cases pass in logic_tb at fd07773 (117 checks, 0 failures). Met.
   * - R11
     - Test mode with a gated SCK (a burst of LOAD plus 13 shifts, SCK idle between bursts): DONE
       and START reached the SCK domain only through SCK-clocked synchronisers, so after a
       finished window the frame read VALID=0 COUNT=0, and a LOAD 30 us into a second window read
       VALID=1 with a partial count.
     - serious
     - The frame loads only from LOAD's third SCK rising edge on, so every SCK-domain synchroniser
       has been clocked fresh inside LOAD's own burst; VALID is the synchronised DONE unless a
       START is pending (seen at the pin, or in the OSCT domain until it has cleared DONE, one
       flop ``taken``). The datasheet states the sequence: LOAD over five SCK edges (three once
       SCK has run since reset), LOAD no earlier than 72 canary periods after START, SCK free to
       stop anywhere outside LOAD.
     - logic_tb's gated-SCK cases (LOAD after a finished window, during one, right after START,
       while START is high, START held past its window, START inside LOAD, LOAD over two and
       three edges, SCK paused mid-frame, first LOAD after reset, slow VCO); logic_reset with SCK
       stopped; the testmode bench with a gated SCK
     - ``make -s logic_tb`` at fd07773: 117 checks, 0 failures; the RTL of b70dbf4 fails 33 of
       113 with a one-edge LOAD and 15 with five. logic_reset: 0 unknown outputs. testmode bench
       (``signoff sim ... testmode --corner tt`` at 452ebb8, extracted core, gated SCK): VALID 1,
       COUNT 474 against 473.61 from the run's own edges, count_error 0.394. flow at 4b8fab7: 0
       violations, slack 1.078 ns slow and 0.216 ns fast under the 5% derate; the same in ``.ci/run``
       on a fresh clone at 581e2f8 (logic_tb 117 checks, 0 failures; flow 0 violations). Met.
   * - R12
     - The whole-generator benches held code 5 at every corner, so clock_duty, wake_settle,
       loop_stability and the stop times at ss_cold and ff_hot were figures of parts running at
       ratio 5.2 and 9.5, not of trimmed parts.
     - serious
     - Each whole-generator bench finds its corner's code inside its own run as a tester would
       (benches/ctl/trimcode.inc: the ratio over ten canary cycles from the count of CLK edges,
       the code from R ~ k^0.9, clamped, set on the TRIM pins; two steps 25 us apart from code 5),
       prints it as ``code`` and measures there; the wake bench then sleeps the part and measures
       a cold wake at that code; clock_tt keeps the default code.
     - clock, wake, sleep and sleep_early benches at tt, ss_cold and ff_hot, each printing code
     - ``.ci/run`` on a fresh clone at 581e2f8, extracted core: the clock bench picked codes 5 / 13
       / 2 at tt / ss_cold / ff_hot (ratio 7.380 / 7.565 / 7.670; duty 48.1 / 45.4 / 44.9%; VDD
       9.06 uA at tt), the wake bench 5 / 13 / 2 (cold-wake settle 6.93 / 15.1 / 4.83 us,
       overshoot 0.05 / 0.73 / 0.66%), the sleep bench 5 / 13 / 2 (stop 456 / 760 / 345 ns) and
       sleep_early 5 / 13 / 2 (stop 1.71 / 4.86 / 0.73 us); clock_tt at the default code 7.377.
       Met.
   * - R13
     - The supply current, duty and CLK edge were read at a 2 ns maximum step, where each CLK
       edge takes one step; the edge printed (1.35..1.50 ns) was the step.
     - serious
     - The clock bench's main run is started by ``run`` so that an option set at a pause holds on
       resume: its last three canary cycles run at reltol 1e-4, where the step at a CLK
       mid-crossing is about 11 ps; current, duty and both edges are read over those whole
       canary cycles.
     - clock bench; the step study in doc/design_notes.md (simulation set-up 6)
     - step study at tt (scratch copies of the clock deck, extracted core): with the step at the
       CLK crossings halved (10.9 to 5.8 ps) idd 8.775 -> 8.727 uA (-0.5%), duty 48.78 -> 48.85%,
       rise 0.0738 -> 0.0735 ns, fall 0.0532 -> 0.0525 ns (-1.3%): each under 2%. At ss_cold and ff_hot
       (``signoff sim`` of the same deck with trtol = 1 at 581e2f8 against that commit's CI run):
       idd -0.02 / -0.9%, duty -0.06 / +0.02%, rise -0.3 / -0.4%, fall -1.1 / -0.8%. The CLK edge
       into 150 fF is 0.088 / 0.157 / 0.073 ns rising, 0.055 / 0.077 / 0.051 ns falling (CI run
       at 581e2f8). Met.
   * - R14
     - Asleep, gt_canary shunted IREF to VSS and gt_boost's reference diode kept sinking IUPREF:
       about 157 nA at tt from the bench's reference sources, beside 6.4 nA on VDD, which was all
       the sleep figure counted.
     - serious
     - A series nmos from each reference pin to its diode, off asleep (gt_canary: XMNIS on RUN, the
       diode node clamped to VSS; gt_boost: XMNRS on VRUN): the pins float to their sources'
       compliance and draw no current. The benches' references became real sources with a
       compliance (an ideal current with a diode clamp to a bench rail at VDD - 0.5 V) and a
       meter in series with each pin. Beyond the finding, the pfets that are off asleep in the
       buffer, the test output and the core went to L = 0.2 (design notes, whole generator 12).
     - sleep bench: every pin's current and their total at every corner (project row sleep_total)
     - sleep bench in ``.ci/run`` on a fresh clone at 581e2f8, trimmed part: IREF 0.0019 /
       0.0015 / 0.0044 nA, IUPREF 0.0023 / 0.0021 / 0.0025 nA, VDD 0.368 / 0.314 / 5.78 nA, every
       pin together 0.370 / 0.314 / 5.76 nA at tt / ss_cold / ff_hot (project row sleep_total <=
       50 nA at every corner; 1031 nA on VDD alone at ff_hot before). Met.
   * - R15
     - The trim bench picked its 100 kHz code from the simulator's +-1.3% estimate and printed the
       1 MHz code from timed edges: rise_pct could belong to another code than the one printed.
     - minor
     - The trim bench fails when the 100 kHz segment's code is not the code it prints
       (benches/trim.py, report); its in-run estimate is timed as the figures are (design
       notes, whole generator 22).
     - trim bench at tt; tests/test_trim.py (a mismatch in both directions must fail)
     - ``.ci/run`` on a fresh clone at 581e2f8: the trim bench at tt ran its 100 kHz segment at
       code 5, the code it printed from the timed edges (7.387 at 1 MHz, 9.736 at 100 kHz, rise
       31.8%); the report's tests pass. At 28c2cfd the check stopped the bench at tt (code 6
       in-run, 5 from the timed edges); with the timed estimate both pick code 5 (``signoff sim``
       at tt). Met.
   * - R16
     - Claims beyond the files: the unit array's groups are symmetric by index, but the columns'
       uneven pitch puts the centroids of X, B3 and Y right of B0's centre; the model bench's
       docstring quoted old figures.
     - minor
     - Say what is drawn: layout/gt_core.py computes each group's centroid in microns from B0's
       centre, prints it on every build and holds it within 2 um in x and 0.01 um in y; the
       datasheet's layout section gives the offsets; the docstring loses its figures.
     - ``make layout`` (its printout); document read
     - ``python3 layout/gt_core.py`` at 8f7056d: B0 and B1 +0.00, B2 +1.20, B3 +1.60, X +0.80,
       Y +0.27 um in x, 0.00 in y, as the review found. Said in the datasheet; the pitch was not
       evened (it would widen the array by about 6 um and lengthen X's and the bits' wires).
   * - R17
     - The start-up ramp stopped at the VCO's first edge whatever the canary did: a cold wake at
       100 kHz ran CLK at 7.9 / 4.4 / 9.4 times its final rate over a canary cycle, gave pulses
       down to 0.1% of the settled period and settled in 50..87 us.
     - serious
     - The ramp and its flag are gone; gt_start lifts VCTRL while a replica of the VCO's starving
       nmos carries less than IREF/4 from the canary's pmos bias, so the stop follows the balance
       of the canary rate in use (the canary's rate and the trip both follow IREF).
     - wake bench at every corner: a cold wake at 1 MHz and at 100 kHz at the corner's code
       (wake_fast, wake_slow, wake_peak, wake_runt)
     - ``.ci/run`` on a fresh clone at a955922, wake bench on the extracted core at each corner's code
       (5 / 13 / 2): settled within 10% 11.07 / 10.29 / 12.93 us after a cold wake at 1 MHz and
       10.9 / 9.1 / 12.8 canary cycles at 100 kHz (wake_fast <= 20 us, wake_slow <= 20 cycles);
       the largest per-cycle fVCO 1.007 / 1.007 / 1.007 of its final value, the worse of the two
       rates (wake_peak <= 1.2); the narrowest CLK pulse 39.9 / 35.9 / 39.3% of the settled period
       (wake_runt >= 30%), in steady state, not in the start. Met. On the drawn macro (fresh-clone
       ``.ci/run`` at 165242e, every figure equal at 0a5e184): 8.31 / 9.55 / 11.13 us, 9.1 / 8.3 /
       10.9 cycles, 1.007 / 1.006 / 1.010, 40.1 / 35.0 / 39.1%. Met.
   * - R18
     - The I_UP kick pulled the mirror's diode down until the canary's first high phase, so I_UP
       ran at a fifth of the kick's microamps and lifted VCTRL 36..84 mV before the first boost.
     - serious
     - No kick: I_UP's mirror comes on by IUPREF's own copy (an output cut during the kick was
       tried first; a WAKE glitch still re-armed it).
     - the same 100 kHz and 1 MHz wakes (wake_peak)
     - The kick is gone (its flag was cleared by a WAKE glitch, and its release put up to 10 mV on
       VCTRL: glitch_peak 1.35 at ff_hot in the fresh-clone run at fac3592); I_UP's mirror comes on
       by IUPREF's copy in about 12 us (a run before the kick; not measured again). The same runs as R17: no cycle after either cold wake above
       1.007 of its final value (wake_peak). Met.
   * - R19
     - A WAKE glitch in a settled loop cleared the assist's flags while VCTRL was barely reset, and
       the ramp and kick ran again: up to 4.45 times the settled rate and 1.4% pulses.
     - serious
     - No flag arms the start any more: a WAKE low caught by the VCO's latch stops the clock low
       and starts the reset, and the restart begins from the VCTRL left, lifted back to the preset's
       trip if under it; no kick; the boost's phase request follows OSC alone, so a glitch cannot
       start a second share inside a canary cycle. The datasheet gives 2 us as the shortest sleep.
     - wake bench at every corner: WAKE low for 3, 10 and 20 ns, each 20 ns after a CLK fall in the
       settled 1 MHz loop (glitch_peak, glitch_runt); the bench's own sleep is the 2 us one, with
       CLK low, VCTRL under 5 mV at the wake and the cold wake's rows after it
     - The same run, glitch deck: after 3, 10 and 20 ns the largest per-cycle fVCO 1.007 / 0.988 /
       1.002 of the settled value and the narrowest CLK pulse 41.9 / 38.7 / 39.5% of its period
       (glitch_peak, glitch_runt); the 2 us sleep left CLK low and VCTRL at 0.08 / 1.26 / 0.04 mV,
       and the cold wake after it gives R17's figures. Met, after two repairs the first fresh-clone
       run (fac3592: 1.29 / 1.35, 27.6% at ff_hot) called for: the kick removed, and the boost's
       phases taken from OSC alone (a glitch inside OSC's high phase had started a second share).
       On the drawn macro (CI at 165242e): glitch_peak 0.956 / 1.006 / 0.992, glitch_runt 44.7 /
       37.8 / 40.2%. Met; the 10 and 20 ns glitches stop the canary for one cycle and the clock
       runs slow for about 7 cycles after them, down to 0.720 of its settled rate at ff_hot (pending
       observation glitch_dip: no row bounds a dip).
   * - R20
     - Power-up with WAKE high left the assist's flags set, so the clock settled 38..69 us after
       VDD reached 90%; XQR2 at L = 0.15 was off asleep with VDD across it.
     - minor
     - The preset has no state; XQR2 is gone (gt_start's pfets are L = 1).
     - sleep bench at every corner: VDD from 0 in 10 us with WAKE, TRIM and the references on
       (powerup_settle, powerup_runt)
     - The same run, sleep bench: within 10% 8.8 / 9.5 / 10.2 us after VDD reached 90%
       (powerup_settle <= 30 us), the narrowest CLK pulse 40.9 / 37.2 / 39.2% of the settled period
       (powerup_runt >= 30%). Met. On the drawn macro (CI at 165242e): 7.08 / 8.67 / 8.71 us and
       40.4 / 36.9 / 39.3%. Met.
   * - R21
     - Test mode: START held the datasheet's two canary periods with the canary a little slow can
       be seen on one OSCT edge only; the SCK side's copy of START from OSCT (the second
       synchroniser stage) then rose only after START had fallen, ``taken`` never rose, and a LOAD
       whose frame edge fell in between read VALID 1 with the previous window's count.
     - minor
     - A busy state: START's first synchroniser stage in OSCT is a flop ``busy``, set by START and
       held until the edge after the one that clears DONE; the SCK side synchronises busy in place
       of the second stage, so from START's rise until DONE is low START at the pin or busy is
       high. The minimum START stays two canary periods; the datasheet's START row and sequence
       say so.
     - logic_tb cases (gated SCK): START 2.01 us, canary 5% slow, one OSCT edge seeing it, LOAD's
       frame edge 30 ns after START's fall, 1 ns either side of the second OSCT edge and of DONE's
       clearing, over three and five LOAD edges; 300 ns after the fall at 20% slow; a START 4.01
       us after a short one fell
     - ``make logic_tb`` on the RTL before the fix (854a264): 4 failures of 158 checks (the frame
       edges after START's fall and before the second OSCT edge read 480 or 528 with VALID 1). With
       the fix (8684c2e, bench at dae93e9): 162 checks, 0 failures; logic_reset unknown_outputs 0;
       testmode_window63 still applies and gives 36 failures. ``make flow`` at 8684c2e: 0
       violations, slack 1.085 ns slow and 0.218 ns fast under the 5% derate. The testmode bench
       (whole generator, d_cosim) was not rerun on the new RTL. Met in the logic bench.
   * - R22
     - A code picked once and held over supply and temperature can leave 7.5 +- 10%; no document
       said so.
     - minor
     - Datasheet and README: pick the code at the supply and temperature of use.
     - none (documents only)
     - Not measured.

Planted faults
--------------

Each is a patch that signoff applies to a copy of the project; its first lines say it is a
deliberate test bug. Each was caught in the signoff runs at 39637b8 (gyrotrack.toml: faults 3 of
3) and 38e13ba (gt_core.toml: faults 1 of 1), and again by ``.ci/run`` on a fresh clone at
57f0671. In ``.ci/run`` on a fresh clone at 581e2f8 gt_core.toml caught both of its faults
(layout_vctrl_via by LVS, vco_starver_tenth by core_ratio: 3 of 3 corners outside); of gyrotrack.toml's, testmode_window63 was caught (logic_bench) and iup_mirror_diode was not judged, since model_rise had no figure without the fault either (the model bench stopped, design notes, model bench 7); both were caught at 39637b8.

.. list-table::
   :header-rows: 1
   :widths: 15 35 20 30

   * - fault
     - slip
     - caught by
     - why it is caught
   * - vco_starver_tenth
     - the VCO's starving NMOS at a tenth of its width
     - core_ratio (gt_core.toml, core bench at each corner's code); clock_tt (clock bench, tt)
       before df09110
     - the VCO needs a far higher VCTRL for 7.5 MHz, so the ratio leaves 6.75 .. 8.25: on the drawn
       core 4.60 at ff_hot, 3 of 3 corners outside (``signoff run signoff/gt_core.toml --only
       faults``, 10:49 UTC, before the assist); moved from clock_tt because the clock bench now
       runs ten to twenty CPU-minutes at tt against the core bench's two
   * - iup_mirror_diode
     - the I_UP mirror's output device drawn at L = 1, the VCO starver's length, in place of
       L = 4: about 11 nA, as much as the whole five-unit diode, five times I_UP
     - model_rise (model bench, tt: the model's rise of the ratio from 1 MHz to 100 kHz, 10 .. 60%)
     - the trim absorbs it at 1 MHz (the model picks code 4 for code 5 and still meets 7.5), but
       I_UP's share of the balance is ten times larger at 100 kHz, so the model's rise goes from
       32.4% to 69.2% (model bench at tt on a patched copy of 131fd1a, before the trim wiring was redrawn; the signoff run at 39637b8 caught it again through model_rise). The first choice, the output
       at the diode's width (W = 5), is not a slip this kit punishes: the long pfet carries
       2.16 nA per um at W = 1 but 0.54 at W = 5, so I_UP went from 2.17 to only 2.71 nA and the
       rise to 34.4%, inside the window; five separate output units could not be drawn by the
       layout script, and W = 5 with nf = 5 stops ngspice (Vsat not positive in that bin).
   * - layout_vctrl_via
     - one via of the VCTRL net left out of the drawn core
     - LVS (gt_core.toml)
     - the starver's gate column and the gates it feeds become a net the schematic does not have
   * - testmode_window63
     - the test mode's window at 63 canary cycles
     - logic_bench (logic_tb failures)
     - the counts at 6.75, 7.5 and 8.25 fall by about one ratio's worth of edges (425, 473, 520
       against 432, 480, 528 +- 1): failures 12 on a patched copy
   * - implant_flush_tap
     - every row's tap as long as its implant, flush with it at the row's ends
     - tools/implants.py (psd.5a); tests/test_implants.py applies the patch to a copy of layout/,
       not signoff
     - gt_buffer's n row ends on the block's edges with no psdm past its tap: two misses of psd.5a
       (``make test``)

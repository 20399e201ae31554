gyrotrack: design review table
==============================

The plan's design review (one round, before any design work) found R1 to R10; a second set of
cases, S1 and S2, came from a later reading of the plan and the specification. Each finding is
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
       the new window's count (432 at 6.75). Built as a START synchronised into SCK that clears
       VALID on its rising edge (not an asynchronous clear), so every SCK-domain flop keeps one
       clock. A copy of the RTL without the clear gave failures 1. Met.

Planted faults
--------------

Each is a patch that signoff applies to a copy of the project; its first lines say it is a
deliberate test bug. Each was caught in the signoff runs at 39637b8 (gyrotrack.toml: faults 3 of
3) and 38e13ba (gt_core.toml: faults 1 of 1), and again by ``.ci/run`` on a fresh clone at
57f0671.

.. list-table::
   :header-rows: 1
   :widths: 15 35 20 30

   * - fault
     - slip
     - caught by
     - why it is caught
   * - vco_starver_tenth
     - the VCO's starving NMOS at a tenth of its width
     - clock_tt (clock bench, tt)
     - the VCO needs a far higher VCTRL for 7.5 MHz, so the ratio at the default code leaves 6.75 .. 8.25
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

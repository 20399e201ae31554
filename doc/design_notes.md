# gyrotrack: design notes

Each design failure met while building the circuit, its cause and its fix, newest last. Figures
name the run that showed them; "block bench" means a block simulated alone in a scratch deck
(not committed), the other names are the project's benches.

## Simulation set-up

1. **Whole-generator ratio moved by 17% with the time step.** The clock bench at tt gave 7.56
   with the simulator's maximum step at 50 ns, 8.46 at 10 ns, and 7.24..7.25 at 2 ns (and at
   5 ns with reltol 1e-4). Cause: with steps of tens of ns on nodes that move a few mV per canary
   cycle, the charge shared between C_UP, C_DN and the 19 pF C_CTRL is integrated with errors of
   the order of one discharge packet, which the loop then integrates; the per-cycle ratio showed a
   noise-like spread of +-6% that is not in the circuit. Fix: every whole-generator run uses a
   2 ns maximum step (the per-cycle ratio then settles smoothly); it costs about 3 CPU-s per
   simulated us.
2. **Canary calibration off by 1%.** The IREF calibration runs (short, coarse step) measured the
   canary at 996.6 ns while the long run gave 990 ns. Cause: the same time-step error, and the
   first canary cycles after wake. Fix: calibration runs use the same 2 ns step and edges 3 to 6;
   each bench's post script fails the run if the canary is not within 1% of its target.
3. **Vectors lost between runs in ngspice's control language.** A vector first made after a run
   belongs to that run's plot and is gone after the next `tran`; a later `$&name` then fails.
   Fix: every vector that outlives a run is made in the const plot before the first run.
4. **Whole-generator runs need about 25 Newton iterations a time point at a 50 ns step**, against
   about 5 at 2..10 ns; the smaller step is also the faster one.

5. **A larger maximum step with tighter tolerances was slower, not faster** (issue: try a larger
   step against the 2 ns figure at tt, ratio within 0.3%). The clock bench's own deck at tt
   (schematic, 105 us simulated with its three calibration runs, one thread, the machine shared
   with other runs), rerun by ngspice with only the step and tolerances changed: 2 ns and the
   default tolerances 135 s, ratio 7.7210, idd 7.28 uA, CLK edge 1.23 ns; 5 ns with reltol 1e-4
   190 s, ratio 7.7146 (-0.08%), idd 6.79 uA, edge 0.07 ns; 5 ns and 10 ns with reltol 1e-4 and
   chgtol 1e-16 had not finished after 9 CPU-minutes; 3 ns default 130 s, ratio 7.7051 (-0.21%),
   idd 9.75 uA; 4 ns default 116 s, ratio 7.6627 (-0.76%). The ratio holds to 0.3% up to 3 ns,
   but the supply current and the edge time, read from the simulator's own time points, do not,
   and the gain is 4 to 14%. Kept: 2 ns with the default tolerances. What was cut instead: the
   trim bench calibrates IREF on the canary alone (its own short deck) rather than on the whole
   generator.

6. **The supply current, duty and CLK edge were read at the 2 ns step (review R13).** Each CLK edge
   took one simulator step, so the edge (1.35..1.50 ns in the datasheet) was the step, not the
   buffer. Tried first: a pulse source whose corners are breakpoints every 50 ps from 120 us on,
   set by `alter` at a pause: the breakpoints never came (the source keeps the breakpoint it had
   scheduled), and the window ran at 2 ns; the same source placed there from the start, at 100 ps,
   held every step under 50 ps but took more than 8 CPU-minutes for 3 us and was stopped; reltol
   = 1e-4 for the whole run had not reached 70 us after 12 CPU-minutes and was stopped. Cause of
   the cost: a breakpoint cuts the next step to a tenth, and a tight tolerance everywhere slows
   the 120 us of settling as much as the window. Fix: the clock deck's main run is the deck's own
   `.tran`, started by `run`: an option set at a pause then holds from the resume on (a run
   started by `tran` keeps the options it began with); `option reltol=1e-4` at 120 us, for the
   last three canary cycles only. The step study (`signoff sim signoff/gyrotrack.toml clock
   --corner tt` on scratch copies of the deck at bfe35f2's cells, extracted core, the machine
   shared with three other runs): at reltol 1e-4 the step at each CLK mid-crossing was 10.9 ps
   (median; 145 ps over the window), idd 8.775 uA, duty 48.78 %, rise 0.0738 ns, fall 0.0532 ns;
   with trtol = 1 added (steps halved: 5.8 ps at the crossings, 66 ps over the window) 8.727 uA
   (-0.5 %), 48.85 % (+0.1 %), 0.0735 ns (-0.4 %), 0.0525 ns (-1.3 %). The deck keeps reltol
   1e-4; each run costs about 12 CPU-minutes under load (3 of them in the window). The same
   halving at ss_cold and ff_hot, on the cells of 581e2f8 (trtol = 1 in a scratch copy of the deck,
   `signoff sim`, against that commit's `.ci/run`): idd 7.4245 -> 7.4232 and 12.393 -> 12.278 uA
   (-0.02 / -0.9%), duty 45.417 -> 45.390 and 44.902 -> 44.911%, rise 0.1574 -> 0.1568 and 0.0729
   -> 0.0726 ns, fall 0.0766 -> 0.0758 and 0.0514 -> 0.0510 ns (-1.1 / -0.8%).

7. **The 100 kHz runs at an 8 ns largest step** (review R17, wake_slow; the trim bench's 100 kHz
   ratio). At 100 kHz fVCO is near 1 MHz, so the 2 ns step of the 1 MHz runs buys nothing: the wake
   bench's cold wake at 100 kHz at tt (extracted core, code 5; its 2 ns run at 96a6f33 and scratch
   copies of it with only the step changed): slow_cycles 10.8818 / 10.8847 / 10.8852 at 2 / 4 / 8
   ns, peak 1.0071 / 1.0068 / 1.0065, narrowest pulse 39.91 / 40.21 / 40.27% of the period, fVCO
   0.9684 / 0.9686 / 0.9685 MHz: from 8 ns to 4 ns each moved by under 0.15%. The 230 us run took
   212 CPU-s at 4 ns and 140 at 8 ns (shared machine).

## gt_canary (block bench)

1. **Upper Schmitt trip within 20 mV of VDD.** A feedback device fed from a rail sits one VGS
   below it while the stack is current-limited; at ss_cold the trip fell on the slow tail of the
   ring edge. Fix: the feedback devices have their own, weaker starving units.
2. **PMOS bias line stuck at VSS at ss_cold.** A plain PMOS pass switch could not pass the
   0.5 V bias at 1.5 V, so the ring ran unstarved. Fix: no pass switches in the bias lines; the
   lines are clamped to their off rails asleep instead.
3. **Short OSC pulses at wake.** Starving devices held fully on asleep gave two ~27 ns OSC cycles
   before the bias settled. Fix: the bias is off asleep and pull devices hold the ring at rails.
4. **Cut-short OSC pulse at sleep entry.** WAKE cut a high phase at once. Fix: the block sleeps on
   NOR(WAKE, OSC), so a high phase always ends at its own edge.
5. **47 nA asleep at ff_hot.** A minimum-length PMOS leaks about 2 nA per 0.42 um at 1.98 V and
   70 C. Fix: L = 0.5 in the output PMOS and the sleep-gate inverter.

## gt_vco (block bench and the vco bench)

1. **Reduced swing with a starver in each stage.** At VCTRL = 0.45 V the L = 1 nfet gives about
   12 nA per um of width for about 0.7 fF per um of drain, about 50 ns per edge for the starver's
   own drain; the ring oscillated with a swing the Schmitt never crossed. Fix: one shared
   VCTRL-gated starver (XMNS, W = 48, L = 1) under a virtual ground vg, and a small limiter in each
   stage biased so that vg stays 0.15..0.24 V up and XMNS saturated.
2. **Schmitt crowbar of 2.4 uA** with minimum-length feedback devices. Fix: feedback L = 4, outer
   devices L = 0.5 (0.29 uA with 27 ns ramps).
3. **Falls three times slower than rises** when the fall current followed the total charge.
   Fix: the PMOS starvers are biased from a replica of the stage limiter (review finding R3).
4. **Limiters on the rail side** made rises much faster than falls through charge sharing. Fix:
   limiters at the stage output.
5. **vg at 0.05..0.10 V with XMNS in triode.** Fix: a weaker vb diode.
6. **A single W = 0.42, L = 20 nfet fails the model's parameter check at ss** (negative Pclm).
   Fix: three L = 8 devices in series.
7. **Stopped-ring nodes froze between the rails, and vg went to -0.16 V** after the VCTRL reset.
   Fix: keepers on the stopped ring and a vg clamp.
8. **Runts of 0.9 and 2.6 ns at ss_cold** when WAKE fell about 3 ns before a clock rise, with the
   latch gated by the clock alone. Fix: the latch also closes on an unstarved copy of the NAND
   stage (s1e), before s1 starts to fall.
9. **Duty 45..53% over 6 mismatch samples** with a single-unit replica. Fix: 2 x 2 composites of
   the stage device (49..53% over 8 samples).
10. **At VCTRL = 0 V the ring stops** (no edge in 2 ms at tt or ff_hot), so no period exists. The
    vco bench prints f_low_hz as a bound: (rising edges + 1) over a 100 us window, the highest
    frequency consistent with the count (10 kHz when no edge comes). It is never printed as 0.

## Whole generator (project benches)

1. **Trim search chose code 14 (8.30, out of the window) at ss_cold** in the first whole signoff
   run. Cause: the search read the mid code's ratio at 55 us, but at ss_cold the loop takes about
   54 us to come within 10% (wake bench), so the mid-code ratio (4.86) was still rising and the
   computed code was clamped at 15; 15 and its neighbour 14 were then tried. Fix: the first pause
   is at 70 us.
2. **Sleep bench: the stop took longer than the window when WAKE fell during the VCTRL ramp.** At
   30 us VCTRL was 0.35 V and the VCO's high phase lasted over 1 us; at 16 us after a second wake
   (VCTRL 0.2 V) the latch waited for a clock edge that took longer than the run. The latch does
   what it should (it waits for the clock's next low); the bench now drops WAKE from the settled
   loop, 60 us after each wake. Not simulated yet, and listed: WAKE falling early in the ramp,
   where the stop waits for a VCO half period of microseconds.

3. **WAKE falling during the VCTRL ramp left the loop awake for 1.1 ms.** The issue's case: WAKE
   fell 5 us after a wake at tt, VCTRL at 0.065 V, before the VCO's first edge. A scratch run of
   the clock bench's deck at tt (schematic, 3 ms, 5 ns step) showed the cause: the stalled ring's
   s1 falls so slowly that s1e has closed the latch (en stays high, as it must while s1 falls),
   so VRUN stays high and only I_UP lifts VCTRL, 0.10 mV/us; the ring's first edge came at 764 us,
   CLK stayed high 337 us, and VRUN fell at 1.10 ms. The supply drew 19.4 nA while stalled and
   768 nA during that slow CLK pulse. Fix: a weak pull-up on VCTRL (pfet W = 0.42, L = 4, about
   3 uA) while WAKE is low and VRUN still high, in gt_boost. The same scratch run with it: VCTRL
   rose 0.145 V/us, one CLK pulse of 102 ns at 8.6 us, VRUN fell at 8.71 us (2.7 us after the
   fall). The bench sleep_early keeps the case (project row sleep_early_stop); its first runs
   (`signoff sim ... sleep_early`, schematic): 3.09 / 9.22 / 1.64 us at tt / ss_cold / ff_hot,
   one CLK pulse each.

4. **From a cold sleep the loop took 41 / 51 / 35 us to settle** (wake bench at 39637b8, code 5):
   V_CTRL climbed from 0 at about 13 mV a canary cycle and the VCO gave no edge until about 30 us
   at tt. Fix (start-up assist): a pull-up in gt_vco (pfet W 0.42, L 5, cut by vrb) ramps V_CTRL
   from the wake until the VCO's first rising edge sets a flag (qa); the loop closes the rest.
   The first edge is a frequency test with no reference of its own: the ring's phase integrates
   its rate while V_CTRL rises, so a slower ramp stops lower. Wake bench (cold second wake,
   trimmed part): 7.95 / 15.1 / 4.85 us at codes 5 / 13 / 2.
5. **Stopped at the VCO's second rising edge, the ramp ran past balance** (scratch runs of the
   schematic core alone, 1 MHz source, L = 4): fVCO reached 123% (tt) and 122% (ff_hot) of its
   final value, the narrowest CLK pulse at tt was 33% of the period, and at ff_hot V_CTRL had not
   settled 30 us later. The ramp rate spreads about four times over the corners (60 / 146 / 245
   mV/us at ss_cold / tt / ff_hot). Fix: stop at the first rising edge, L = 5 (about 55 / 115 /
   190 mV/us); the first edge then comes 15 mV (tt), 26..34 mV (ss_cold) and 9 mV (ff_hot) below
   balance.
6. **I_UP came up about 12 us after the wake**: asleep XMPH holds upm at VDD, and the 10 nA copy of
   IUPREF alone slews about 0.2 pF of gate (schematic scratch run at ff_hot: V_CTRL stepped from
   0.401 to 0.409 V at 19 us). Fix: a weak pull-down on upm (L = 4) from the wake until the first
   boost request r2 (flag kq).
7. **The first flags flipped with no input under trapezoidal integration** (schematic, ff_hot):
   oai21-plus-inverter latches cleared at 5.8 and 9.8 us while VRUN stayed high, a stack node sat
   at 2.9 V, and the assist fired again (fVCO 192% of final, a 20 ns CLK pulse); with
   method=gear they did not flip. Fix: inverter-pair flags with one set and one clear nfet, no
   stack node, inverter pfets at L = 0.5; no flip since in 30 us extracted runs at ff_hot and
   ss_cold nor in the wake benches.
8. **The narrowest CLK pulse misses 40% of the settled period at ss_cold and ff_hot, in steady
   state** (wake bench: 37.8% at 81.2 us and 38.8% at 67.9 us, against 41.3% at tt); the start
   gives no narrower pulse, since it stops below balance. Cause: the technique's boost ripple
   (fVCO +-15..20% within a canary cycle) on a loop duty of 45..46% on the extracted core, where
   the VCO alone at a DC V_CTRL (schematic) gives 53.6% / 49.4%. Attempts: (a) the ramp stopped at
   the second edge: 33% at tt (worse, above); (b) the Schmitt's pfets twice as wide with the
   feedback pfet at L = 8: +1.1 / +1.7 points of duty, but fVCO -4.4 / -6.1%; (c) the feedback pfet
   at L = 12: no change. Open: the duty lost between the VCO alone and the loop, and the ripple
   itself (a larger C_CTRL, or a share spread over the OSC-high phase). On signoff/pending.
9. **Rejected ways for the start (estimates, not simulated).** A preset from a capacitor charged to
   VDD scales with VDD: 0.2 VDD gives 0.30 / 0.36 / 0.40 V against balances of about 0.51 / 0.45 /
   0.43 V (ss_cold / tt / ff_hot), the wrong way. A replica of the starver as a comparator would
   need about 150 um of width (W 1, L 1 carries about 10 nA at 0.45 V at tt), and a nA-level load
   would stop a 100 mV/us ramp too late. A larger share capacitor for the first canary cycles moves
   V_CTRL about 90 mV a cycle near balance, several times the balance's own window.
10. **The benches' run times rose with the assist**, since the VCO now runs through every
   calibration run and almost all of each main run: the wake bench from 4.1 CPU-minutes at ss_cold
   (39637b8) to 18.5..28 minutes a corner on the shared machine, the clock bench to 19.4 minutes at
   tt. The clock, sleep and sleep_early decks now correct IREF inside their main runs
   (benches/ctl/calstep.inc: three corrections at 5, 9 and 13 us) in place of three
   whole-generator calibration runs at 1 MHz (clock at tt beside other runs: 12.9 against 14.8
   minutes, ratio 7.4013 against 7.4027), and the sleep benches trim at 25 and 45 us. The same
   change in the wake deck failed at ff_hot: its 500 kHz calibration, now first, started from 75 nA
   (about 400 kHz there), and the sixth rising edge of the 14 us run never came; the wake deck
   keeps its six calibration runs.
11. **Every pin asleep (review R14).** Asleep gt_canary shunted IREF to VSS and gt_boost's diode
   kept sinking IUPREF: 150 + 10 nA from the bench's sources beside 6.4 nA on VDD at tt. Fix: a
   series nmos from each pin to its diode, off asleep (XMNIS on RUN in the canary, whose diode node
   IRD XMNIRS clamps to VSS; XMNRS on VRUN in the boost). The bench's sources became real ones: an
   ideal current with a diode clamp to a bench rail at VDD - 0.5 V, so each pin floats to its
   source's compliance. A first version also clamped the I_UP diode's gate with an nmos on vrunb;
   vrunb lives in the boost's last layout region, the net crossed every region gap and put an
   array drop 0.12 um from C_CTRL's, and the layout script's spacing check stopped the build: no
   clamp there (the diode empties its own gate, and XMNE cuts its copy).
12. **About 1 uA asleep at ff_hot came from minimum-length pfets** (1031 nA on VDD at 39637b8).
   At L = 0.15 the kit's pfet_01v8 leaks about 25..31 nA per um at ff_hot, against 0.05 nA per um
   at L = 0.2 (83% of the drive at ff, 67% at ss); pfet_01v8_hvt at L = 0.15 leaks 0.035 nA per
   um at 72% of the drive, but the layout script draws no hvtp layer. Attempt 1: the buffer's
   and the test output's pfets that are off asleep at L = 0.2 and 1.2x wide: buffer 767 -> 0.36 nA,
   test output 54 -> 0.03 nA (scratch deck, each block on its own supply, schematic, code 5); the
   sleep bench then read total_na 190.2 nA at ff_hot (code 2), still above 50 nA: the rest was in
   the core. Attempt 2: the same in the core (gt_boost G6, p1f, p2h, T0j..T3j, P1, SP; gt_discharge
   A6, B8; gt_vco B2P, R3P, L2P, F3P): the same scratch deck on the schematic, WAKE low from the
   start at ff_hot, code 5: VDD 214 -> 5.1 nA. The sleep bench (`.ci/run` on a fresh clone at
   581e2f8, extracted core, trimmed part): total_na 0.370 / 0.314 / 5.76 nA at tt / ss_cold /
   ff_hot (codes 5 / 13 / 2), VDD 0.368 / 0.314 / 5.78 nA, every reference and input pin under
   0.01 nA; sleep_total met. The buffer's rise into 150 fF went from 121 to 157 ps at ss_cold
   (buffer alone, scratch deck at 5 ps steps).
13. **The sleep current read up to 4 nA off.** After a stop the trapezoidal solver leaves a supply
   current that flips sign at every 2 ns step (about 0.1 mA); a mean whose window ends fall inside
   a step does not cancel it (sleep_early read 2.44 nA at ss_cold against 0.29 nA in the sleep
   bench). Fix: the mean runs between the simulator's own first and last points in the window
   (sleep_post.mean_on_points); the two benches then agree within 0.05 nA.
14. **The layout's C_CTRL drop landed 0.12 um from an array drop** after the core's pfets grew
   (attempt 2 above widened the switch region and moved the array): the script's spacing check
   stopped the build. Fix: the search for C_CTRL's drop also keeps it and its VSS drop 0.9 um from
   every array drop.
15. **Trim steps moved earlier picked code 6 at tt.** The merged sleep deck's first version (steps
   at 18 and 34 us; `signoff sim signoff/gyrotrack.toml sleep` at each corner): tt read 6.4 at
   code 5 and went to 8, then read 8.5 there and went to 6; ff_hot read 7.4 against a settled 9.4.
   Cause: after a cold wake the preset and the loop bring fVCO within 10% in 10..13 us, but the
   last 2% take about 10 us more (ratio per canary cycle at code 5, tt: 6.76 at 11 us after the
   wake, 7.23 at 16 us, about 7.39 settled), and from code 8 the step's (C_UP/C_DN)^0.9 rule,
   whose exponent between codes 5 and 8 is about 0.77 on this core, lands on 6 where a settled
   read at code 5 gives 5. ss_cold's step from 5 to 13 took 8..10 cycles to settle within 1%. Fix:
   the first step at 28 us (its window 17..28 us), the second at 45 us, 6 cycles after the first:
   codes 5 / 13 / 2 at tt / ss_cold / ff_hot.
16. **Asleep, the supply current depends on the canary's phase at the stop** (open). The merged
   sleep deck read idd_na 10.8 nA at tt (code 5) where its first version read 0.40 nA (code 6),
   and 19.4 nA at ff_hot (5.8 nA at 581e2f8); at tt the mean over each microsecond after the
   second fall was 7.6, 4.3, 6.3, 10.0, 11.7, 11.7, 11.1, 10.3, 9.5 nA. Cause (a scratch copy of
   the deck at tt with every node saved, run by ngspice alone): VRUN falls within 0.1 us of WAKE,
   so the VCTRL reset starts while the canary is still high and IBP still at its bias (0.84 V) for
   another 0.4 us; gt_start sees VCTRL below its trip and charges dt to 0.41 V; once IBP goes to
   VDD, dt keeps that charge and leaks only through its diode XDD (0.29 V 10 us later), XDM draws
   rm down to about 1.1 V, and XRO passes 20 times XDM's current onto VCTRL, which the reset
   sinks. The rows still hold (sleep_total 19.3 nA at ff_hot, sleep_current 10.8 nA at tt, both
   against 50 nA). Not fixed in the bench's files: dt wants a clamp to VSS while VRUN is low, or
   gt_start's reference a cut on VRUN.
17. **ngspice 45 says "dc value used for op instead of transient time=0 value"** for a DC source
   given a pwl by `alter`, yet the initial transient solution takes the pwl's value at 0 (a
   two-node scratch deck: VDD and its RC node at 0 V). The power-up run sets dc = 0 beside each
   pwl, so both agree and the note is gone.

18. **A WAKE glitch placed by altering WAKE's source at a pause came out 2.40 ns for 3** (wake
   bench at tt, 96a6f33; its post script checks each glitch's width at VDD/2 within 10% and
   stopped). The pause found the CLK fall, but the altered source's corners were not the
   simulator's breakpoints and a 2 ns step cut across them. Fix: the bench's glitch generator is
   a flop clocked by the first CLK fall inside a 300 ns window from each arming time, whose rise
   and a copy delayed by the glitch's width make the pulse (XSPICE gates, events on the
   simulator's own breakpoints), through a 1 ns bridge and the fixture's 1 kOhm to WAKE.
19. **From a cold wake at 100 kHz the trim bench read a rise of 26.8% against 31.9%** (trim bench at
   tt, 9524e1a's first form, 170 us): 12 canary cycles after the wake the ratio was still about
   1.5% under its final one (9.37 against about 9.69; the 10% band of wake_slow is reached in
   about 11). Fix: 250 us, and the bench fails when its last 5 cycles differ from the 5 before by
   more than 1%.

20. **Any XSPICE code model in a deck doubled the simulator's time a step.** Scratch copies of the
   wake deck at tt (15 us, extracted core, two runs at a time on the shared machine): 30 CPU-s as
   it is, 33 with the glitch window's B-source, 72 with only an adc and a dac bridge on WAKE,
   73 with one idle analog one-shot, 61 with the whole one-shot generator, 70 with the digital
   one. Fix: the glitches have a deck of their own (a cold wake at the trimmed code, 44 us); the
   1 MHz and 100 kHz runs carry no code model. The one-shots stay there: their edges are
   breakpoints, so each glitch is its width to 0.1 ns at VDD/2 (pw plus 1 ns: pw is set to the
   width less 1 ns); native elements alone would put no breakpoint at a glitch's edges.

21. **Without the kick the power-up run ended before the loop settled at ff_hot** (`.ci/run` at
   e681ce1: fVCO still rising 1.25% over the last ten canary cycles of the 35 us run, so the sleep
   bench gave no figure there). I_UP now comes on by IUPREF's copy about 12 us (a run before the kick; not measured again) after the supply is
   up and lifts VCTRL late in the run. Fix: the power-up run is 50 us.
22. **The trim bench at tt ran its 100 kHz segment at code 6 where the timed edges pick code 5**
   (`.ci/run` at 28c2cfd, after the taps were redrawn: 7.359 at code 5 and 7.742 at code 6, so
   the bench stopped on review R15's check and ratio_1mhz and ratio_rise had no figure at tt).
   Cause: the in-run pick read each code's ratio from a count of CLK edges over 10 canary cycles,
   good to one edge (1.3%), while the codes' log distances from 7.5 differ by 0.013. Fix: the
   in-run estimate is timed, the whole CLK periods between the first CLK rises after the window's
   two ends over their time (benches/trim.py, ESTIMATE): it read 8.158 / 7.349 / 7.734 at codes
   7 / 5 / 6 against the figures' 8.147 / 7.359 / 7.742, and picked code 5 (`signoff sim
   signoff/gyrotrack.toml trim --corner tt`). The clock, sleep and wake benches' trim step
   (benches/ctl/trimcode.inc) still counts edges: it sets one code from the balance's formula,
   and no check compares it with a timed pick.

## Start preset (cells/gt_start.spice, review R17-R20)

Scratch whole-generator decks on the schematic (fixture of the benches, IREF from canary-alone
calibrations: 146.6 / 115.7 / 184.3 nA at 1 MHz and 14.74 / 10.84 / 18.72 nA at 100 kHz at tt /
ss_cold / ff_hot; each corner's 1 MHz code 5 / 13 / 2; not committed), then the project's benches.

1. **The first-edge ramp could not follow the canary (R17), its kick added charge (R18), and its
   flags were armed by a WAKE glitch (R19) or came up set at power-up (R20).** The ramp stopped at
   the VCO's first edge, which knows nothing of the canary rate. Fix: the ramp and its flag qa
   are gone from gt_vco; gt_start lifts VCTRL only while a replica of the VCO's starving nmos
   (L = 1, as XMNS) carries less than IREF/4 taken from the canary's pmos bias (IBP). The canary's
   rate and the balance both follow IREF, so the preset's knee sits a few tens of mV under the
   balance at every rate and corner; there is no state, so a glitch or a supply ramp leaves
   nothing armed. The kick stays (I_UP's diode comes up in 2 us, not 12), but I_UP's output is
   cut (XMPOS on kqn) until the first boost request ends it.
2. **First cut: the reference at L = 8 carried IREF/64, not IREF/8.** A W 1, L 8 pfet on the
   canary's W 1, L 1 diode gave 2.3 nA at 147 nA (moderate inversion, the longer device's higher
   threshold): the knee fell to 0.37 V, the ramp to 0.23 uA, and the clock came within 10% only
   30 us after a 1 MHz wake at tt. Fix: the reference is a series stack of four of the diode's own
   unit, a ratio that holds from weak to strong inversion.
3. **With IREF whole against a 16 um replica the knee sat at the balance** (0.445 V against
   0.45 V at tt, 1 MHz): the preset added charge in the low part of every boost's ripple and the
   ratio read 7.77 against 7.56..7.76 with the knee far below. Fix: IREF/4 against 8 um: the
   ramp stops 25 / 28 / 40 mV under the final VCTRL at 1 MHz (tt / ss_cold / ff_hot).
4. **After the stop the pmos diode's tail reached VCTRL x20.** With no current left, rm crept
   back toward VDD for tens of us (still 0.64 V under VDD 13 us after the stop at ss_cold) and the
   output copy passed twenty times its diode's falling current onto VCTRL. Fix: a bleed of IREF/4
   (a copy of the reference stack) into rm lifts it to VDD once the excess stops; rm then sits at
   VDD from 15 us on at every corner.
5. **At 100 kHz the ramp took 7 canary cycles** (x10 then x20 mirrors, 78 nA): 10.9 / 13.1 / 15.8
   cycles to settle (tt / ss_cold / ff_hot). Fix: the first mirror x20: 10.9 / 9.1 / 12.8 cycles;
   at 1 MHz 10.1 / 10.3 / 12.9 us; the per-cycle peak 1.003..1.010 of the final value at both
   rates; the narrowest CLK pulse 34.7% (ss_cold, 100 kHz, in steady state).
6. **WAKE glitches.** 3, 10 and 20 ns, each 20 ns after a CLK fall in the settled 1 MHz loop
   (the VCO's enable latch is transparent while CLK is low, so VRUN falls each time): VCTRL loses
   3..38 mV to the reset, fVCO dips to 0.40..0.74 of the settled value and climbs back; the largest
   per-cycle fVCO after a glitch 0.98..1.08 of the settled value (the loop's own ripple), the
   narrowest CLK pulse 39.0 / 39.1 / 40.6% (tt / ss_cold / ff_hot).
7. **Power-up with WAKE high** (VDD from 0 in 10 us, WAKE and TRIM following it, references on):
   within 10% 8.8 / 9.5 / 10.2 us after VDD reached 90%, no pulse under 38.9% of the period.
8. **Rejected ways.** A flag cleared only after a long VRUN low, or by VCTRL near 0, keeps state
   and needs a delay or a level detector of its own; a preset from a capacitor charged to VDD moves
   with VDD the wrong way (design notes, whole generator 9); a larger share capacitor for the first
   canary cycles moves VCTRL about 90 mV a cycle near balance. A replica against the canary's own
   bias needs no state and follows the rate by construction.
9. **WAKE glitches lifted VCTRL in the fresh-clone run** (`.ci/run` at fac3592, glitch deck with
   the one-shot generator): glitch_peak 1.29 at tt and 1.35 at ff_hot, glitch_runt 27.6% at ff_hot,
   after the 10 ns glitch, VCTRL 9..10 mV up (the digital generator's earlier run at b8b9f32 had
   put its glitches elsewhere in CLK's low phase and read 0.99 and 1.12). Attempt 1: the I_UP kick
   removed (a glitch cleared its flag, and its release ran I_UP high while upm recovered): at
   8fa7d53 ff_hot still read 1.37 and 26.7% (the 20 ns glitch: VCTRL +11 mV, one whole boost
   packet). Cause: the boost's phase request was OSC AND WAKE, so a glitch inside OSC's high phase
   ended phase 2, precharged X and shared it again in the same canary cycle. Fix (attempt 2): the
   phase request follows OSC alone; the canary already parks OSC low asleep and ends each high phase
   itself. At 8fa7d53 the tt bench also stopped on a glitch in CLK's high phase: the window had
   opened late in a low phase and the one-shot fired on the opening; the generator now waits for a
   CLK rise in the window and takes the fall after it. With both (`signoff sim` at 403bb6b, wake bench at each
   corner): glitch_peak 1.007 / 0.988 / 1.002 and glitch_runt 41.9 / 38.7 / 39.5% (tt / ss_cold /
   ff_hot); the glitches now only lower VCTRL, by the reset while VRUN is low.

## Layout of the core (layout/gt_core.py)

1. **C_CTRL's VSS drop** started 0.2 um from a 31 um met4 plate (wide-metal spacing 0.4 um) and had
   no via3 to the sheet. Fix: a via3 on the sheet's top margin, the drop 0.8 um above the plate.
2. **nwell ended flush with the ntap strip** at the row ends (Magic's 0.18 um enclosure). Fix: the
   nwell runs 0.2 um past both ends.
3. **The unit array's sheet floated in LVS** ("port VSS lacks 6 cap_mim_m3_1 bottom plate"): its
   met4 VSS drop stopped 0.1 um short of the piece leading down. Fix: the pieces overlap.
4. **X coupled 36 fF, 9.4 fF of it to B2,** their array tracks 0.3 um apart. Fix: 1.24 um track
   spacing and X and Y on their own tracks with empty neighbours (30 fF left).
5. **The first cut's extracted core ran at a 13% lower ratio.** `signoff sim signoff/gt_core.toml
   core` (core alone, OSC from a 1 MHz source; the current is the core's and its buffer's): schematic
   at tt, code 5, 7.723 at VCTRL 0.452 V and 6.49 uA; extracted 6.707 at 0.513 V and 10.75 uA (ss_cold code 11: 6.668; ff_hot code 1: 6.616).
   Cause: one 333 um strip in which no nfet and pfet share an x position and every block shares one
   channel, so the VCO's ring and bias nodes carry 10..44 fF of wire each against a few fF of
   devices, and the ring needs about 60 mV more VCTRL (about 5x the starving current) for the same
   frequency. Fix: each block in its own compact region (second cut).
6. **The latch's start state did not reach the extracted core.** `signoff sim` extracts the layout
   itself and names inner nets net_*, so the benches' `.ic` of the VCO's enable latch was ignored
   ("IC on non-existent node"). Fix: the core's cell in signoff/gyrotrack.toml takes
   `extracted = "build/extracted/gt_core.spice"`, the netlist that `signoff extract` writes after its
   match, whose inner nets carry the schematic's names (xvco_en); CI and `make layout` write it.

7. **Second cut: five compact regions, still 5..8% low.** Each block in its own region with its
   own channel, nfet and pfet of a stage sharing x, the strip 232 um long (was 333). `signoff run
   signoff/gt_core.toml` (extracted core alone): ratio 7.320 / 6.911 / 6.999 at codes 5 / 11 / 1,
   VCTRL 0.4875 / 0.5249 / 0.4380 V, 9.47 / 6.71 / 12.87 uA, against 7.723 / 7.391 / 7.617,
   0.452 / 0.489 / 0.402 V and 6.49 / 4.90 / 9.81 uA on the schematic. Ring wire 3.7..11.7 fF a
   node (s1 was 26.6), clk 18, en 22, vg 35, vb 32 fF; X 25.3 fF (15.8 to other nets), Y 11.3 fF.
   Deleting C lines from the extracted netlist at tt: without the 33 fF on s1..s5 the ratio is
   7.999 at 0.458 V, so the ring's wire is most of the shift, and X's and Y's wire alone would put
   the ratio 3.5% above the schematic. Not fixed: about 2 fF a ring node would need stages drawn
   as standard cells (shared poly, series pairs on one diffusion); the trim takes up the shift
   (codes about 1.5 higher), and the current stays inside its row (README).
8. Drawing faults met in the second cut, each fixed: n and p columns on adjacent 0.44 um tracks
   left 0.12 um of met1 (pitch 0.46); two columns of one net half over each other made an
   over-long via (one via a net within 0.4 um); a gate column ending on the first track broke
   met1's minimum area (columns at least 0.4 um); a net running to its jog shorted WAKE, VCTRL,
   VCO and VRUN at one height (jogs in two groups, joined where no crossing net runs); track-order
   ties broken by Python's set order gave a different layout each run (the sort key includes the
   net name).

9. **Third cut: ring stages as series stacks.** Each stage is one diffusion a row with no contact
   on its inner nodes, the n and p stacks lined up on the output and the input, so each is one
   straight met1 column; vb, enb and vbp on the tracks next to their pads, vg on a lane under the
   n row; met1 columns 0.14 um and met2 tracks 0.26 um. Extracted wire: s2..s4 about 2 fF, s5 4.6,
   s1 9.1 (it runs 23 um to the Schmitt), clk 16.6, en 18.2, X 23.4 fF (13.7 to other nets, 6.9 of
   it to B0..B3 in the array's shared channels), Y 10.9 fF. Faults met and fixed: a slot suffix
   written with ':' clashed with the tie slots; pinning en to the top track made a cycle in the
   track order (only vb, enb and vbp are pinned, and the script checks the n-below-p order); met2
   tracks of 0.20 um left via pads 0.03 um proud and 0.13 um notches (tracks 0.26 um, the pad's
   width). Open: X's coupling inside the array, s1's run, the clock and enable nets.

10. **Trim bits out of proportion (model bench, back-annotated).** The bit plates B0..B3 carried
   5.9, 16.7, 17.9 and 22.3 fF of wire and coupling (B1's two units sat in the outer columns 30 um
   apart, with two drops, a met2 join and a track beside B3's; B1-B3 3.5 fF, B1-B2 1.7 fF), so
   the bits weighed about 1.5, 3.4, 5.3 and 10.1 units: code 7 to 8 was a dead step (falling at
   ff_hot, 11.121 to 11.093 in the model bench) and 1 to 2 was +12%. Fix: B1 in the middle
   column beside B0, each channel as wide as its tracks, Y's middle runs joined in met4, B2 units
   bridged in met4 to their neighbours, one stub a unit for B3, the array 1.5 um lower. After:
   B0..B3 6.2, 7.7, 15.1, 19.8 fF, X 22.6 fF (-0.8), Y 11.5 fF (+0.6); every code step rises,
   +3.2% at least, at every corner (model bench at tt, ss_cold, ff_hot). Tried and dropped:
   bridging X across the channels (+0.7 fF on X), every bit on the top tracks (+1.6 fF on X),
   wider spacing in the middle channel (B0's coupling moved to ground, +0.28 fF on X). Step 0 to 1
   stays +10.3..10.7%: one track with its drop and switch costs about 5 fF however small the bit.

## Layout of the buffer and the test-clock gate (layout/gt_buffer.py, layout/gt_oscout.py)

Both cells on one pair of rows, 10.0 um from the VSS rail's bottom to the VDD rail's top, so they
abut on their rails; gt_buffer's fingers are at most 2.5 um (n) and 3.6 um (p), its last stage
6 x 2.5 um and 10 x 3.6 um, its stages left to right in signal order on one met2 line in the channel.

1. **gt_oscout: a met1 notch of 0.135 um** (KLayout m1.2, Magic met1.2) where the TEST pfet's
   gate pad (bottom 0.645 um below the p diffusion) sat over the via pad of TEST's own line 0.46 um
   higher than OSC's, joined by the 0.14 um column: one net, but a notch under 0.14. Fix: the OSC
   and TEST lines 0.05 um lower (OSC 1.65 um over the n rows' line, its stub still 0.14 um clear of
   gt_buffer's OUT strap when the cells abut), and the script asserts the 0.14 um.
2. Checked once, outside CI: both orders of the two cells abutted (a scratch cell of each, flat)
   pass both DRC decks and LVS, so no port stub of one touches the other's. The buffer bench
   (`signoff sim` on a scratch configuration, tt) on the extracted gt_buffer against its
   schematic: duty 50.074 / 50.075%, rise 0.0944 / 0.0894 ns, fall 0.0655 / 0.0578 ns, delay
   0.329 / 0.286 ns, supply current 4.50 / 4.18 uA. The wire adds about 24 fF of switched
   capacitance (OUT 10.1, n3 8.7, n2 3.6, n1 1.4, IN 0.8 fF), 0.33 uA at 7.5 MHz, on top of the
   4.18 uA that already misses the 4 uA budget (pending crossings_budgets).

## Layout of the canary (layout/gt_canary.py)

Figures from `signoff extract` on a scratch configuration and one ngspice run each at tt, 1.8 V,
27 C, 147 nA of IREF, OSC loaded as in the trim bench's canary deck (two gt_oscout inputs, 10 fF):
the schematic runs at 1.002 MHz.

1. **Contacts of 0.165 um** (licon.3, ct.1, li.1 in both decks) in the output buffer: lining its
   gates up widened a strip by 0.105 um, its centre fell off the 5 nm grid and snapping drew the
   squares short. Fix: strips widen in 0.01 um steps.
2. **Diffusion 0.19 um past the switch's gate** (Magic poly.7, 22 places): a contacted output strip
   of 0.3 um between the 0.84 um switch and the 0.42 um parking device, whose step left too little
   of the wider diffusion. Fix: a contacted strip between gates of unequal width is 0.36 um at
   least, its contacts within the narrower width.
3. **Met1 notches at lane vias** (m1.2 in both decks): a via pad 0.055 um from its own strip's met1,
   joined by a 0.14 um column. Fix: the column as wide as the pad where the two are closer than
   0.14 um.
4. **WAKE's sleep-gate inputs open in LVS** (1 nfet and 1 pfet gate on a net of their own): a net's
   run on one level is broken where its vias are far apart if the net stays in one piece through
   the columns that join its levels, but the check took two runs sharing an x as joined whatever
   their levels, and cut WAKE's lane. Fix: a join links only the levels its column has vias on.
5. **The lower p row's well and one stage's VSS strip open in LVS** (VDD lacked 17 pfet bodies):
   the gaps cut in the inner rails for the crossing columns, 0.5 um each side, swallowed the VDD
   strap and reached a rail strip. Fix: gaps 0.3 um each side, the straps 0.9 um from the next
   column.
6. **The first cut ran at 0.66 of the schematic's rate** (DRC and LVS clean: 645..662 kHz with
   the channel at 3 or 5 tracks). The ring in one 80 um row: the wrap N10 ran 55 um (9..12 fF) and
   crossed every node's two bars, and the lanes beside the link tracks added 0.5 fF a node, against
   about 7 fF of devices a node (the schematic with 1 fF more on every node: 875 kHz, -12.7%).
   Fix: the ring folded over two regions, the turn N5 and the wrap N10 each one region's height in
   met1 at the row ends; then each input bar in gate poly, met2 runs at min. width and lanes 0.6
   um from the tracks: 730 kHz (0.728), nodes 1.9..2.3 fF, N5 3.1, N10 4.6 fF; the extracted
   canary reaches 1.006 MHz at 202 nA. Tried and dropped: a 4-track channel with the links clear of
   the gate pads (704 kHz: the longer bars cost more), the even links on the middle track (724 kHz).
7. Open: PB's lane runs to its right-edge pin past the Schmitt, 2.8 fF from SSP, SY and S (the
   Schmitt's p-only nets have no free track there); the extracted rate moves 0.1% without these
   couplings, but each Schmitt edge kicks PB, which the core also takes. The lower region's right
   third is empty (the halves of the ring set the width; 58.2 x 11.8 um).

## Layout of the whole IP (layout/gyrotrack.py)

The top cell places the drawn core, the canary, the mirrored buffer and the test-clock gate and
routes them (met2 stubs, met3 columns, met4 corridor, power spines, met3 pins at the edges). Its
first cut passed both DRC decks and LVS (329 devices, 12 ports) under `signoff run
signoff/gyrotrack_macro.toml --only drc,lvs`; what went wrong was access and coupling.

1. **The trim inputs could not be reached**: the core's TRIM0..3 tracks lay wholly under the
   C_UP/C_DN array, whose met3 sheets and drops leave no way down from above. Fix: gt_core.py runs
   them on across the next gap into the boost's region, where they end on staggered stubs (the
   top's met3 columns 1.46 um apart); the gap widened and the core grew from 28 928 to 29 574 um2
   (`signoff run signoff/gt_core.toml --only drc,lvs,pex` passed on it).
2. **The canary ran 3.3% slow in the macro at ss_cold** (967 kHz with IREF calibrated to 1 MHz on
   the canary's own extraction; trim bench, `signoff sim` at ss_cold): OSC's and IBP's corridor
   tracks ran side by side 0.6 um apart over 120 um and coupled 11.7 fF, so every OSC edge kicked
   the canary's pmos bias. Fix: IBP's track two pitches above OSC's with a VSS line between, and
   the canary's PB column 3 um from its OSC column: 0.54 fF; the canary in the macro then reads
   1 MHz within 1% at every corner (trim bench at 5541ccf). WAKE's track, above IBP's, couples
   6.4 fF to it; WAKE is held by its driver while the clock runs.
3. **IREF for 1 MHz rose by 37%**: the drawn canary runs at 0.73 of its netlist's rate at the same
   current (canary layout, 6). Every bench calibrates IREF in its own run, so no row moved with
   it; the benches start from 200 nA instead of 150 nA (a start at 150 nA left the first in-run
   correction at 5 us with only two canary edges, and the clock and macro decks failed), and the
   core bench's IBP takes the drawn canary's 1 MHz currents: 200.8, 168.8 and 244.4 nA at tt,
   ss_cold and ff_hot (trim bench's calibration at 5541ccf).
4. The estimated wire loads of the old top netlist (OSC 10 fF, VCO 5 fF) are gone: in the
   macro's extraction OSC carries 27.9 fF in all (the core's OSC wiring, its corridor and the
   columns), VCO 8.9 fF, CLK 13.7 fF, IBP 58.2 fF with the VSS line beside it (`make extract` at
   5541ccf).
5. **Every row's tap ended flush with its implant** at the row's ends, 0 of nsd.5a's and psd.5a's
   0.125 um (nsdm and psdm around diffusion and tap): 14 ends in gt_core, 8 in gt_canary, 2 each
   in gt_buffer and gt_oscout. The sign-off's KLayout deck has no such rule, and Magic's holds it
   only across a butted junction. Cause: prims.row_base drew the tap and its implant over the same
   x range, and for the n rows of gt_canary, gt_buffer and gt_oscout that range ends at the
   block's edges. Fix:
   the tap 0.125 um inside its implant's ends, its licons 0.12 um inside the tap's ends
   (prims.tap_contacts, licon.7); tools/implants.py checks both rules on each GDS in `make
   extract`. The extractions moved in the fifth digit of a few wire capacitances.

## Mismatch bench (benches/mismatch.py)

1. **The share switch was near cut-off at ss_cold.** In one sample at VCTRL 0.51 V the share did
   not finish in its 500 ns phase: code 15 got 3.2% less charge, code 12 1.2% (0.14% at 0.50 V).
   Cause: the minimum nmos has its gate at 1.5 V and its source near 0.5 V with body effect, and
   the pmos is off below about 0.8 V. The schematic settles at 0.486..0.494 V over 40 samples,
   the extracted core higher. Fix: the share nmos W = 1 (the bench also fails a sample whose code
   15 is more than 1% off its bit sum).
2. **Charge from the integrated source current moved with the time step** (121.8 / 121.6 /
   121.7 fC at 20 / 5 / 1 ns). Fix: a charge meter integrated by the simulator (a current-controlled
   source into 0.1 pF): 121.45 fC at all three steps.
3. **Two VCO points 0.085 mV apart made the table non-monotonic** (one sample). Fix: the secant's
   second point stays at least 6 mV from the first.
4. Not in the model yet: the boost ripple (the share ends about 6 mV above the mean VCTRL,
   estimated -0.5% on the ratio); the measured agreement with the whole generator is within 0.1%.

5. **Against the whole generator, outside CI, once.** Three seeds of the 40 at ss_cold (18, 28,
   31), each through benches/trim.py with that sample's header and the schematic core (a scratch
   wrapper, not kept; the trim rows have no samples, so `signoff sim ... --samples` cannot give
   them), against the mismatch bench's ratio for the same seed at the same codes, with the cells
   of commit 6b6eab4 (share nmos W = 0.42): seed 18, code 12: 7.597 (generator) against 7.604
   (bench), code 11: 7.331 / 7.330; seed 28, code 11: 7.450 / 7.455; seed 31, code 11: 7.464 /
   7.470, code 12: 7.751 / 7.749; the mid code 7 differed by 0.4..0.5%. Every code agreed within
   0.1% near 7.5, far inside the 5% that would mark the bench wrong. The draws agree because a
   device's draw follows the order in which the leaf cells are instantiated, and the bench keeps
   the generator's order; this holds for the schematic only (the extracted core draws in its own
   order).

6. **The bench followed the schematic core, not the drawn one** (nominal code 11 at ss_cold
   against the drawn core's 12). Fix: the block decks take every capacitor of the extracted core
   (blocks.annotate, as the model bench does), so each sample is the drawn core's capacitance on
   schematic blocks with their own device mismatch.
7. **Then the bit-sum check failed every drawn-core sample:** code 15 lay -2.8% (before the trim
   wiring was redrawn) and -1.4% (after) from code 0 plus its bits, against the bench's 1% limit:
   an off bit's floating plate couples to the bits that are on. Fix: the boost deck measures all
   16 codes and the model takes each as measured; the departure is printed as superpos_pct.

8. **Three samples at ss_cold stopped after the start-up assist and the sleep pfets** (28, 34, 35,
   in `.ci/run` at 581e2f8 and again at 038b1c3): the VCO deck's first run at 0.5 V, 1.5 us long,
   gave only four rising edges (first edge 0.5 us after the wake, then about 0.21..0.31 us
   periods) where five are read. Fix: the first run is 2.5 us; the three samples' own decks with
   it (ngspice on their folders' vco_sample.sp) measure every point. The whole 40 were not rerun
   with it before this note.

9. **The bench took about 75 CPU-minutes for its 40 samples** (README, `.ci/run` at 581e2f8).
   Each sample runs the VCO deck and the boost deck twice (the sample, then mismatch off for the
   nominal code); at 2 ns (VCO) and 20 ns (boost) both cost about 5 ms a time point (the idle
   canary, boost or VCO sit in every deck for the generator's draws). Step study on sample 1's own
   decks (ngspice on copies of its folder, dabb843's cells, ss_cold): KLU in place of Sparse gave
   every f, Q_up, I_UP and Q_dn to the last printed digit; the VCO's largest step at 2 / 4 / 8 ns
   gave f within 0.25 / 0.50 / 1.9% of the 1 ns table (4 against 2 ns, the halving: 0.75%), and
   8 ns cost no less than 4; the boost deck at 20 / 40 / 80 ns gave every Q_up within 0.01%, Q_dn
   within 0.03% and I_UP within 0.001% of 10 ns; the model's ratios, VCO and boost steps together
   (2 and 20, 4 and 40, 8 and 80 ns), within 0.04 / 0.06 / 0.17% of 1 and 10 ns. Kept: KLU, the VCO
   at 4 ns (scaled with its period as before), the boost deck at 80 ns. Then each VCO run pauses
   where its last rise should have come and runs on only if it has not (the first run spent 46% of
   its points after its fifth rise): 13% fewer VCO points, the ratios within 0.03%; and gt_start,
   first put idle before the buffer so that the buffer would take the generator's draws, left out
   of the decks again (5..11% of each deck's time). Six samples (1, 2, 3 and the slow 28, 34, 35),
   mismatch.py run on each seed's header with signoff's environment (a scratch wrapper, three at a
   time beside other runs): ratio_trimmed 7.63606 / 7.64424 / 7.64224 / 7.67100 / 7.65785 /
   7.65346 before, 7.63143 / 7.64400 / 7.64301 / 7.67217 / 7.66451 / 7.65710 with KLU and the
   steps, 7.63270 / 7.64483 / 7.64112 / 7.67199 / 7.65895 / 7.65788 with the pause too (at most
   0.09% and 0.06% from before; code 13 and held 1 in all); 74..80 CPU-s a sample before, 50..58
   with KLU and the steps, 40..53 with the pause too. Tried and not kept: `.options bypass=1`
   (about 40% less time in one run, but I_UP moved 1.1% at one point and the ratios up to 0.11%),
   and Gear integration (slower: 21.9 against 14.4 CPU-s for one VCO deck). The whole bench then
   (`signoff sim signoff/gyrotrack.toml mismatch --corner ss_cold --samples 40`, two samples at a
   time, at d1e71f3, gt_start with its VRUN hold): 40 of 40 held, ratio_trimmed 7.331..7.671
   (codes 12 and 13), untrimmed_spread 0.383%, 1760 CPU-s (29 CPU-minutes, signoff's own part
   included); with KLU and the steps alone, at 5e94b00, it had taken 2329 CPU-s beside more load.

## Crossings (make crossings)

1. **The canary bench's WAKE fall meant for OSC's low phase landed in a high phase** at ff, 1.5 V:
   `stop when osc < vh` is met at once when OSC is already low. Fix: each pause waits for the
   opposite level first, then the crossing; the sleep bench's pauses had the same weakness and
   were mended the same way.
2. `make crossings` took a run that began before a cell changed and ended after it as up to date.
   Fix: each run's status file is dated when the run began.
3. `signoff sim` exits 1 when a row is missed, with its figures written; the table script counts a
   run as failed only when it left no figures or no row lines.

## Sizing sweeps (make tables)

1. Long-pfet currents below about 1e-15 A came out as rounding noise and broke the monotonic check:
   currents below 1e-14 A count as unresolved and get no gm/ID.
2. Supply and gate currents rang by nA from step to step after each edge (trapezoidal
   integration), spoiling the energy integrals: the sweep decks use Gear integration.
3. The energy per transition changed with the pulse period through a 0.24 nA leak of the off
   minimum-length PMOS switch: the settled leakage is subtracted and reported apart.
4. Undecoupled shared bias nodes were kicked by the edges and made low-current delays about 15%
   short: the stage table holds both bias nodes with 10 pF (a stage under a steady bias).

## Model bench (benches/model.py)

1. **The model on schematic blocks missed the drawn core: 3.2% at tt, 4.5% at ss_cold, 5.8% at
   ff_hot** (a scratch copy before back-annotation). Cause: the extracted core's wires on X, Y,
   the bit plates and the ring. Fix: every capacitor of the extraction placed on the schematic
   blocks' own nets (blocks.back_annotate), as a designer back-annotates; then 0.8..1.2%.
2. **On the drawn core the bits did not add up** (code 15 3.3% short of code 0 plus its bits): an
   off bit's floating plate couples to the bits that are on. Fix: every code is measured.
3. **The 1 MHz VCO deck took 84 s** at a 2 ns step. Fix: the largest step scales with the period
   (about 16 s).
4. **The first noise hold showed 20 times shot noise at ff_hot:** stage 4 sat at its high-gain
   point and its noise came back through the shared virtual ground. Fix: stage 4's input is held
   at the rail too.
5. **A pattern matched across a blank line** (`^\s*` also matches newlines). Fix: `^[ \t]*`.
6. **The planned model fault was too weak in this kit:** the I_UP mirror's output at the diode's
   width (W = 5) only raised I_UP from 2.17 to 2.71 nA (the long pfet carries 2.16 nA per um at
   W = 1 but 0.54 at W = 5), and the rise to 34.4%, inside its window. The planted fault draws the
   output at L = 1 instead (design review, planted faults).

7. **After the start-up assist the model bench stopped at tt and ff_hot** (`.ci/run` on a fresh
   clone at 581e2f8: "q_up code 0: -6.7e-13 at 0.47 V is not positive"). Cause: the boost's block
   deck holds VRUN high from the start, so the kick's flag (kq, cleared only asleep, set by the
   first boost) had no defined state; at the operating point its latch sat mid-rail (kq = kqn =
   0.72 V at tt, 0.64 V at ss_cold), the kick was half on, upm was pulled to 0.78 V and I_UP's
   mirror ran far above 2 nA while the bench took I_UP. At ss_cold it did not stop, but its figures
   carried the same error, as did the mismatch bench's and the crossings' mismatch runs. The
   whole-generator benches were not touched: they start asleep, which clears the flag. Fix: the
   block deck starts the flag set (`.ic v(xboost.kqn)=0`), as it stands once the loop runs.
   After (`signoff sim ... model` at 038b1c3): agree_pct 0.87 / 1.19 / 0.87% at tt / ss_cold /
   ff_hot, model_rise 32.5% at tt; at ss_cold, where the CI run had not stopped, it had read 1.20%.

8. **The core bench's IBP source fed the pmos diode through its compliance diode.** With the start
   preset the core takes the canary's pmos bias (IBP); the core bench stands in with a pmos diode
   like the canary's (W 1, L 1) sinking the corner's 1 MHz IREF, and its first cut put the
   compliance diode from the rail at VDD - 0.5 V into IBP, as the other benches' sources have it
   from their pin to that rail. IBP sits 0.85..1.0 V below VDD, so that diode was forward-biased:
   an operating point of the bias alone gave 27.3 / 17.3 / 50.9 nA through it of 146.6 / 115.7 /
   184.3 nA (tt / ss_cold / ff_hot), IBP 12.7 / 9.0 / 22.3 mV high, and gt_start's reference
   15..28% low; the first `signoff sim signoff/gt_core.toml core` runs read 7.370 / 7.558 / 7.665
   with it, the preset stopping lower (first VCO edge 4.1 / 4.4 / 4.1 us against 3.5 / 4.1 /
   3.2 us after). Fix: the diode from IBP to the rail, reverse-biased by 0.35..0.5 V.
9. **The core run was cut from 75 to 50 us** now that the preset settles the loop about 15 us after
   the wake. The 75 us runs, each corner's last 10 canary cycles against the 10 before (the settled
   check, now in core_post too): within 0.5% for every window ending from 38 / 35 / 44 us on (tt /
   ss_cold / ff_hot), ff_hot still 0.9% at 40 us as it settles from above. At 50 us the check reads
   0.018 / 0.020 / 0.174%. core_ratio 7.3788 / 7.5580 / 7.6674 at 75 us, 7.3761 / 7.5545 / 7.6620 at
   50 us (-0.04 / -0.05 / -0.07%); 167..170 CPU-s a corner at 75 us, 87..89 at 50 (the 75 us runs
   beside more of the machine's load). KLU on the core moved idd_ua by 1.9% and saved no time; the
   core keeps Sparse.
10. **The model bench after the core cut and the lighter block decks** (mismatch bench 9), against
   the same bench with the 75 us core and the old block decks (`signoff sim signoff/gyrotrack.toml
   model --corner C`, tt / ss_cold / ff_hot): agree_pct 0.762 / 1.105 / 0.800 before, 0.724 /
   1.174 / 0.762 after; ratio_model 7.43498 / 7.64154 / 7.72878 before, 7.42942 / 7.64320 /
   7.72039 after (-0.07 / +0.02 / -0.11%), the code 5 / 13 / 2 in both; rise_pct_model 32.339 /
   31.484 / 38.104 before, 32.356 / 31.335 / 38.333 after; jitter_ps 248.20 / 239.82 / 220.54
   before, 247.48 / 240.06 / 219.77 after; 273 / 270 / 282 CPU-s (user and system) before, 157 /
   165 / 173 after, each set of three run together beside other runs. At d1e71f3 (gt_start with
   its VRUN hold, the pause in the VCO runs, gt_start out of the block decks): agree_pct 0.770 /
   1.093 / 0.789, ratio_model 7.43077 / 7.64140 / 7.72386 against ratio_core 7.37396 / 7.55877 /
   7.66338, rise_pct_model 32.297 / 31.389 / 38.132, jitter_ps 247.66 / 239.77 / 220.09; 116 /
   119 / 138 CPU-s; the core bench alone 7.3740 / 7.5588 / 7.6634 (drift_pct 0.050 / 0.101 /
   0.079), 76 / 78 / 77 CPU-s.

## Test mode (rtl/gt_testmode.sv, logic_tb, logic_reset, flow, testmode)

1. Icarus rejected a signal used before its declaration (`gate_v`), which Yosys's read_slang
   accepted. Fix: declarations ahead of their first use.
2. The reset synchronisers' removal checks bound hold at the slow corner: 0.016 ns of hold slack
   on the first flow (40% utilisation, hold margin 0.1 ns, the derate only in the timing script),
   0.087 ns with the derate in the flow's SDC. Cause: at ss, 1.44 V, -40 C a clock-to-Q of about
   2.1 ns against a removal time of about 1.9 ns. Fix: the 5% derate in the SDC, so the flow
   repairs against it, and a hold margin of 0.2 ns (1.06 ns of slack at the slow corner).
3. At 80% utilisation a hold margin of 0.3 ns added 21 hold buffers that no longer fitted, and
   detailed placement failed in CTS (DPL-0036). Fix: margin 0.2 ns. Utilisations of 40, 60, 70
   and 80% routed with no violation; 85% failed detailed placement in CTS; 80% kept.
4. Bench slips met before its first pass: `$urandom(seed)` gave the same delay at every call
   (now `$random(seed)`), and the saturation case expected 64 x the ratio instead of 2047.
5. After a reset the VCO domain leaves reset only on the VCO's own first two edges, so a window
   opened before a freshly woken VCO runs can miss those edges: the START-right-after-wake case
   in logic_tb allows the count up to 3 below the reference. A tester waits for the loop to
   settle before START (datasheet, test mode).
6. The first testmode run (whole generator with the test mode in d_cosim, tt) took 14.5 minutes
   of wall time while three helpers' jobs shared the cores; the same deck alone took 5.0
   minutes, so the co-simulation itself costs little beside the analog run.

7. **Gated SCK (review R11).** The SCK domain saw DONE and START only through SCK-clocked
   synchronisers and loaded on LOAD's single edge, so with SCK idle between bursts it loaded levels
   from the previous burst. The new gated cases on the RTL of b70dbf4 with LOAD over one edge: 33
   failures of 113 checks (LOAD 30 us into a second window read VALID 1 with COUNT 190 at 6.75, and
   the finished second window then read VALID 0 COUNT 0); with LOAD over five edges still 15
   (LOAD right after START read the previous frame, START held past its window read VALID 0). Fix:
   the frame loads only from LOAD's third SCK edge; VALID is DONE as sampled in LOAD's own edges
   unless a START is pending (at the pin, or in OSCT until OSCT has cleared DONE: one flop,
   `taken`). A START during LOAD gives zeros or the previous whole frame, never a partial count.
   The SCK domain still leaves reset on two SCK edges, so the tester's LOAD spans five. logic_tb:
   117 checks, 0 failures.
8. **Each term of the VALID rule is needed.** Each was removed once (edited copies, not kept):
   without the OSCT-side START both "LOAD right after START" phases failed (2 failures); without
   the pin START both "LOAD while START is high" cases (2); without `taken`, START held past its
   window and START inside LOAD (5); loading from LOAD's first edge failed "LOAD over two edges" (1).
9. **Bench slip.** The first "START inside LOAD" case put START exactly on an SCK rising edge, 150
   ns after the previous case's START fell: OSCT never saw START low and no window started (COUNT
   528 against 480). Fix: START low five canary periods between cases (the datasheet asks four)
   and placed between SCK edges.
10. **Flow.** The die grew from 54.76 to 56.51 um square at 80% utilisation with the added SCK
   synchronisers, LOAD counter and `taken` flop; slack 1.078 ns slow and 0.216 ns fast (4b8fab7),
   no constraint changed.
11. **A START that one OSCT edge sees (review R21).** START held 2.01 us (just over two canary
   periods of the tester's time base) with the canary 5% slow, rising 1 ns after an OSCT edge: the
   next edges come 1049, 2099 and 3149 ns after its rise, so only the first sees START. The SCK
   side took OSCT's copy of START from the second synchroniser stage, which rose on the second
   edge, 89 ns after START fell, and `taken` never rose; a frame edge in between saw neither START
   nor that copy while DONE was still high. The new logic_tb cases on the RTL of 854a264: 4
   failures of 158 checks. LOAD's first edge 30 ns after START's fall and 1 ns before the second
   edge, and the third of five LOAD edges 30 ns after the fall (canary 5% slow), and LOAD's first
   edge 300 ns after the fall (20% slow) each read the previous window's frame with VALID 1
   (1000111100000, 480 at 7.5, or 1001000010000, 528 at 8.25); 1 ns after the second edge and 1 ns
   either side of DONE's clearing read zeros. Fix: START's first synchroniser stage in OSCT is a
   flop `busy`, set by START and held until the edge after the one that clears DONE (`busy <= START
   | busy & ~start_o[1]`), and the SCK side synchronises busy in place of the second stage. From
   START's rise until DONE is low, START at the pin or busy is high, and busy falls a canary period
   after DONE; a short START is held three OSCT edges, and `taken` rises for it too. With one edge
   seeing START (START at least two canary periods of the tester, the canary T against the tester's
   T0), that edge lies at least 2 T0 - T from either of START's edges, so busy's capture is clean;
   this is reasoning, not a gate-level run. After the fix, `make logic_tb` at dae93e9: 162 checks,
   0 failures, the R21 cases passing and every other case's frame, count and DONE edge as before;
   the same bench on the RTL before the fix: 4 failures of 162, the four above. The case added
   last, a START 4.01 us after a short one fell (20% slow), first expected DONE on the 71st edge
   after its rise and read 73 on both the old and the new RTL: that START rises inside the window
   the short one opened, which closes first (a bench slip, the check now takes 71..74; a scratch
   copy with 1.01 us between missed the second START, DONE on the 69th, and failed it). `make
   logic_reset`: unknown_outputs 0. tests/faults/testmode_window63.patch applies unchanged and
   gives 36 failures of 162 on a copy. `make flow` at 8684c2e: violations 0, slack 1.085 ns slow
   (hold; setup 16.26 ns) and 0.218 ns fast (hold; setup 23.31 ns) under the 5% derate, die 56.18
   um square, 106 s of wall time on two cores. Not run on the new RTL: the testmode bench (whole
   generator, d_cosim).
12. **The testmode bench simulated 138 us, START at 60 us** for a loop that took about 40 us to
   settle. With the start preset START rises at 25 us (24 us after the wake), the burst 75 canary
   periods later as before, and the run ends 3 us after it: 103 us. `signoff sim
   signoff/gyrotrack.toml testmode --corner tt` at the cells of dabb843 with the RTL of ab1b1b9
   (busy state), both beside other runs: the 138 us deck read count 473 against 472.62 from its
   timed edges (count_error 0.383), 1248 CPU-s; the 103 us deck 472 against 472.63 (0.629), the
   window's last 10 canary cycles 0.053% from its first 10 (window_drift_pct), 908 CPU-s. Both
   frames VALID 1, OVERFLOW 0; the two windows hold 472 and 473 CLK edges, the same ratio to 0.003%
   (7.3846 / 7.3848) at a different phase of CLK against OSCT.
13. **A run folder with capitals left the test mode out of the co-simulation.** The testmode bench
   at d1e71f3 with `--out` in a folder named with capitals: ngspice lowers the case of the deck's
   strings, so d_cosim's path to the compiled RTL named a folder that does not exist; ngspice only
   warned ("Unable to open input file", "mismatched XSPICE/co-simulator input counts: 7/0"), ran
   the 103 us with SDO low, and the bench stopped on a frame with VALID 0 and COUNT 0 (472 CLK
   edges in the window): caught, but under the wrong cause. Fix: the RTL compiled into the run
   folder, where ngspice runs, and named by its file name alone; the bench fails on those warnings
   with that cause. The same bench after the fix, in a folder with capitals: VALID 1, count 472
   against 472.62 (count_error 0.62), window_drift_pct 0.058, 640 CPU-s. signoff's own folders
   (build/signoff/...) are lower case, so the runs of notes 6 and 12 were not touched.
14. **The documents did not say that a trim code holds only where it was picked.** Every bench
   picks its code in its own corner's run, so none holds a code across supply and temperature, and
   the README and datasheet gave the tester's pick with no condition. A user trimming once at
   production test and keeping that code over the supply and temperature range can see the ratio
   leave 7.5 +- 10%. Cause: the balance carries VDD - VCTRL, and VCTRL's subthreshold point moves
   with temperature, so the ratio at a held code follows both. Fix, in the documents only: the
   datasheet's Trim section and test mode sequence and the README say that the code is picked at
   the supply and temperature of use. No run of the project measures a held code's drift.

## Datasheet plots (make plots)

1. In steady state the ratio of single canary cycles alternates (7.43 / 7.56 at tt, 1 MHz; a
   three-cycle pattern at ss_cold), so a settling test on single cycles never passes. Fix: means
   over 6 cycles against the 6 before, within 0.5%.
2. A run started from VCTRL's mean value gave a first cycle 10% low: VCTRL had fallen 5 mV by the
   first share. Fix: each run starts from VCTRL at the OSC-fall point of a settled cycle.
3. At ff_hot with VCTRL at 0.2 V the ring rose once and then stalled for 11 ms: the fVCO curve
   ends where the next point would fall below 50 kHz, far under the loop's range.
4. The vco bench counted a false rising edge at the start of its f_high window whenever the VCO
   was high there (the level was gated by time before the edges were found): f_high at tt read
   235.8 MHz against 219.9 MHz from whole periods. Fix: edges found on the whole run, then kept
   after the window's start (220.1 MHz at tt, `signoff sim` after the fix).

## Behavioural view (rtl/gyrotrack_beh.sv, beh_tb)

1. **The first CLK edge came 48 ns after every wake.** With the frequency at zero the loop took
   the time to the next edge as one step and toggled CLK at its end. Fix: an edge is taken only
   when the phase left is under frequency x step; the first edge now comes 0.87 us after a 1 MHz
   wake (about 0.8 us from the exponential start).
2. **The bench's passing lines showed no figures.** Icarus refused a ternary between a string
   literal and $sformatf at elaboration; the same ternary inside a string function compiled but
   returned empty strings. Fix: pick() chooses with if/else.
3. **The canary's stop check passed without testing the stop.** WAKE fell in OSC's low half, so
   the last OSCT change came 126 ns before it. Fix: WAKE falls inside both CLK's and the canary's
   high phase, and the check wants OSCT to fall after WAKE, within half a canary period, after a
   whole 500 ns high half.

## Open observations

1. **Idle current at ff_hot was about 1 uA** (sleep bench at 39637b8: 1031 nA), mostly
   minimum-length pfets that are off asleep. Closed by the long-channel sleep pfets (whole
   generator 12): 5.8 nA on VDD at ff_hot in `.ci/run` at 581e2f8.
2. **The first CI run on a fresh clone ended non-zero on a SIGNOFF OPEN verdict.** .ci/run
   compared signoff's last line with "SIGNOFF OPEN" exactly, but the line goes on with the
   design's name and a summary. Fix: the verdict is matched by its first two words.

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

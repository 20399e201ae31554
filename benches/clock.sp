clock: the whole generator with a 1 MHz canary: the default code, then the corner's own code as a tester picks it, then a few settled cycles at a step that resolves the CLK edges
.param iref0=200n twake=1u
* default trim code 5 = 0101
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
* the main run, started by run: an option set at a pause holds from the resume on (a run
* started by tran would keep its first options)
.tran 10n 73u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/ctl/vectors.inc
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* IREF corrected in the run at 5, 9 and 13 us; the default code until 30 us (clock_tt reads it),
* then two trim steps 18 us apart
let cn = 5
stop when time > 5u
run
delete all
let tnow = 5e-6
.include $ROOT/benches/ctl/calstep.inc
stop when time > 9u
resume
delete all
let tnow = 9e-6
.include $ROOT/benches/ctl/calstep.inc
stop when time > 13u
resume
delete all
let tnow = 13e-6
.include $ROOT/benches/ctl/calstep.inc
stop when time > 30u
resume
delete all
let tnow = 30e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 48u
resume
delete all
let tnow = 48e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 70u
resume
delete all
* the last canary cycles: a tolerance at which the step at a CLK edge is about 11 ps at tt, and
* halving it moves idd, duty and edge by under 2% (design notes)
option reltol=1e-4
resume
wrdata clock.dat v(xdut.osc) v(clk) i(vdd) v(xdut.vctrl) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end

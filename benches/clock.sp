clock: the whole generator with a 1 MHz canary: the default code, then the corner's own code as a tester picks it, then a few settled cycles at a step that resolves the CLK edges
.param iref0=150n twake=1u
* default trim code 5 = 0101
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
* the main run, started by run: an option set at a pause holds from the resume on (a run
* started by tran would keep its first options)
.tran 10n 123u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/ctl/vectors.inc
.include $ROOT/benches/ctl/calibrate.inc
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* default code until 70 us (clock_tt reads it), then two trim steps 25 us apart
let cn = 5
stop when time > 70u
run
delete all
let tnow = 70e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 95u
resume
delete all
let tnow = 95e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 120u
resume
delete all
* the last canary cycles: a tolerance at which the step at a CLK edge is about 11 ps at tt, and
* halving it moves idd, duty and edge by under 2% (design notes)
option reltol=1e-4
resume
wrdata clock.dat v(xdut.osc) v(clk) i(vdd) v(xdut.vctrl) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end

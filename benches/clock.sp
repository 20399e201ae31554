clock: the whole generator with a 1 MHz canary: the default code, then the corner's own code as a tester picks it, then a few settled cycles at a step that resolves the CLK edges
.param iref0=150n twake=1u
* default trim code 5 = 0101
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
* breakpoints every df from tfine on (set below): the simulator's step there stays under df
vbrk brk 0 pulse(0 1 1 50p 50p 50p 200p)
rbrk brk 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/ctl/vectors.inc
let tfine = 120e-6
let tend = 123e-6
let df = 50e-12
let dp = 4*df
.include $ROOT/benches/ctl/calibrate.inc
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* default code until 70 us (clock_tt reads it), then two trim steps 25 us apart
let cn = 5
stop when time > 70u
tran 10n $&tend 0 2n
delete all
let tnow = 70e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 95u
resume
delete all
let tnow = 95e-6
.include $ROOT/benches/ctl/trimcode.inc
* the last canary cycles at the fine step
alter @vbrk[pulse] = [ 0 1 $&tfine $&df $&df $&df $&dp ]
resume
wrdata clock.dat v(xdut.osc) v(clk) i(vdd) v(xdut.vctrl) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end

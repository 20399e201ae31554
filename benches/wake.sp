wake: the corner's code as a tester picks it, a cold sleep, a second wake, then a canary step from 1 MHz to 500 kHz
.param iref0=150n twake=1u
* default trim code 5 = 0101
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/ctl/vectors.inc
let ir1 = 0
let ir2 = 0
* IREF for 1 MHz, then for 500 kHz
.include $ROOT/benches/ctl/calibrate.inc
let ir1 = ir
let ftarget = 0.5e6
let tcal = 14e-6
.include $ROOT/benches/ctl/calibrate.inc
let ir2 = ir
* WAKE at 1 us, asleep from 47 to 52 us (VRUN falls, VCTRL is reset: a cold sleep), awake again
* from 52 us; the canary steps to 500 kHz at 82 us, 45 us before the end
alter @iref[pwl] = [ 0 $&ir1 82u $&ir1 82.001u $&ir2 1 $&ir2 ]
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd 47u $&vd 47.001u 0 52u 0 52.001u $&vd ]
* code 5 from the start, two trim steps 20 us apart
let cn = 5
stop when time > 25u
tran 10n 127u 0 2n
delete all
let tnow = 25e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 45u
resume
delete all
let tnow = 45e-6
.include $ROOT/benches/ctl/trimcode.inc
resume
wrdata wake.dat v(xdut.osc) v(clk) v(wake) v(xdut.vctrl) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end

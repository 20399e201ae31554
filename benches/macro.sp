macro: the drawn whole IP (its extraction) at the corner's trim code, 1 MHz canary set in the run
.param iref0=200n twake=1u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.include $ROOT/benches/fixture.inc
.tran 10n 45u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/ctl/vectors.inc
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* IREF corrected in the run at 5, 9 and 13 us, as in the clock bench; the loop settles by about
* 25 us (core bench), the last 20 canary cycles are read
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
resume
wrdata macro.dat v(xdut.osc) v(clk)
.endc
.end

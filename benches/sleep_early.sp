sleep_early: the trimmed part, from a fresh sleep: a wake, then WAKE falls 5 us later, while VCTRL still ramps and the VCO has no edge yet
.param iref0=150n twake=1u
* default trim code 5 = 0101 until the tester's steps
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/ctl/vectors.inc
.include $ROOT/benches/ctl/calibrate.inc
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* the corner's code as a tester picks it: two trim steps 25 us apart from code 5
let cn = 5
stop when time > 70u
tran 10n 174u 0 2n
delete all
let tnow = 70e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 95u
resume
delete all
let tnow = 95e-6
.include $ROOT/benches/ctl/trimcode.inc
echo "code = $&cn"
* asleep at 120 us, 15 us to stop and reset; wake at 135 us, and WAKE falls 5 us later
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd 120u $&vd 120.001u 0 135u 0 135.001u $&vd 140u $&vd 140.001u 0 ]
resume
wrdata sleep_early.dat v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) v(trim0) v(trim1) v(trim2) v(trim3) i(vdd) i(vpiref) i(vpiup) i(vwk) i(vtst) i(vt0) i(vt1) i(vt2) i(vt3)
.endc
.end

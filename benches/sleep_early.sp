sleep_early: the trimmed part, from a fresh sleep: a wake, then WAKE falls 1 us later, while VCTRL still ramps and the VCO has no edge yet
.param iref0=150n twake=1u
* default trim code 5 = 0101 until the tester's steps
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/ctl/vectors.inc
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* IREF corrected inside the run at 5, 9 and 13 us; the corner's code as a tester picks it: two
* trim steps 20 us apart from code 5 (the start-up assist has the loop near balance by then)
let cn = 5
stop when time > 5u
tran 10n 90u 0 2n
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
stop when time > 25u
resume
delete all
let tnow = 25e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 45u
resume
delete all
let tnow = 45e-6
.include $ROOT/benches/ctl/trimcode.inc
echo "code = $&cn"
* asleep at 50 us, 15 us to stop and reset; wake at 65 us, and WAKE falls 1 us later, before the
* assist's ramp has brought the VCO's first edge (about 2 us at ff_hot)
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd 50u $&vd 50.001u 0 65u 0 65.001u $&vd 66u $&vd 66.001u 0 ]
resume
wrdata sleep_early.dat v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) v(trim0) v(trim1) v(trim2) v(trim3) i(vdd) i(vpiref) i(vpiup) i(vwk) i(vtst) i(vt0) i(vt1) i(vt2) i(vt3)
.endc
.end

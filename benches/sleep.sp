sleep: the trimmed part; WAKE falls from the settled loop once with CLK high and once with CLK low, then the current of every pin asleep
.param iref0=150n twake=1u
* default trim code 5 = 0101 until the tester's steps
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/ctl/vectors.inc
let tf1 = 0
let tf1e = 0
let tw2 = 0
let tw2e = 0
let tp2 = 0
let tf2 = 0
let tf2e = 0
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* IREF corrected inside the run at 5, 9 and 13 us; the corner's code as a tester picks it: two
* trim steps 20 us apart from code 5 (the start-up assist has the loop near balance by then)
let cn = 5
stop when time > 5u
tran 10n 250u 0 2n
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
* first fall 10 ns after a CLK rise, 25 us after the last step; wake again 3 us later
stop when time > 70u
resume
delete all
* each pause waits for an edge: first the opposite level, then the crossing
stop when clk < $&vh
resume
delete all
stop when clk > $&vh
resume
delete all
let tf1 = time[length(time)-1] + 10n
let tf1e = tf1 + 1n
let tw2 = tf1 + 3u
let tw2e = tw2 + 1n
let tp2 = tw2 + 30u
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd $&tf1 $&vd $&tf1e 0 $&tw2 0 $&tw2e $&vd ]
stop when time > $&tp2
resume
delete all
* second fall 10 ns after a CLK fall, then at least 10 us asleep
stop when clk > $&vh
resume
delete all
stop when clk < $&vh
resume
delete all
let tf2 = time[length(time)-1] + 10n
let tf2e = tf2 + 1n
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd $&tf1 $&vd $&tf1e 0 $&tw2 0 $&tw2e $&vd $&tf2 $&vd $&tf2e 0 ]
let tend = tf2 + 12u
stop when time > $&tend
resume
wrdata sleep.dat v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) v(trim0) v(trim1) v(trim2) v(trim3) i(vdd) i(vpiref) i(vpiup) i(vwk) i(vtst) i(vt0) i(vt1) i(vt2) i(vt3)
.endc
.end

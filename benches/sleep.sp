sleep: the trimmed part; WAKE falls from the running clock once with CLK high and once with CLK low, the current of every pin asleep, a wake from that fresh sleep with WAKE falling 1 us later, before the VCO's first edge; then a power-up from 0 V with WAKE high
.param iref0=200n twake=1u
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
let tw3 = 0
let tw3e = 0
let tf3 = 0
let tf3e = 0
let tend = 0
let vr = vd - 0.5
save v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) v(trim0) v(trim1) v(trim2) v(trim3) i(vdd) i(vpiref) i(vpiup) i(vwk) i(vtst) i(vt0) i(vt1) i(vt2) i(vt3)
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* IREF corrected inside the run at 5, 9 and 13 us; the corner's code as a tester picks it: two
* trim steps from code 5, the first once the loop is within about 1% (its last 2% take some 10 us
* more than the first 90%), the second 6 cycles after the first before its own 10 cycles (ss_cold
* steps 8 codes there)
let cn = 5
stop when time > 5u
tran 10n 150u 0 2n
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
stop when time > 28u
resume
delete all
let tnow = 28e-6
.include $ROOT/benches/ctl/trimcode.inc
stop when time > 45u
resume
delete all
let tnow = 45e-6
.include $ROOT/benches/ctl/trimcode.inc
echo "code = $&cn"
* first fall 10 ns after a CLK rise, 3 us after the last step; wake again 3 us later
stop when time > 48u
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
let tp2 = tw2 + 15u
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd $&tf1 $&vd $&tf1e 0 $&tw2 0 $&tw2e $&vd ]
stop when time > $&tp2
resume
delete all
* second fall 10 ns after a CLK fall, 15 us after that cold wake; 11 us asleep (the current over
* 5..10 us), a wake from that fresh sleep, WAKE falling 1 us later, and 16 us for it to stop
stop when clk > $&vh
resume
delete all
stop when clk < $&vh
resume
delete all
let tf2 = time[length(time)-1] + 10n
let tf2e = tf2 + 1n
let tw3 = tf2 + 11u
let tw3e = tw3 + 1n
let tf3 = tw3 + 1u
let tf3e = tf3 + 1n
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd $&tf1 $&vd $&tf1e 0 $&tw2 0 $&tw2e $&vd $&tf2 $&vd $&tf2e 0 $&tw3 0 $&tw3e $&vd $&tf3 $&vd $&tf3e 0 ]
let tend = tf3 + 16u
stop when time > $&tend
resume
delete all
wrdata sleep.dat v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) v(trim0) v(trim1) v(trim2) v(trim3) i(vdd) i(vpiref) i(vpiup) i(vwk) i(vtst) i(vt0) i(vt1) i(vt2) i(vt3)
* power-up at the trimmed code: a fresh run from VDD = 0, every node of the IP at 0 V and the
* reference pins at their sources' compliance (the fixture's .ic asks the latch for the 0 V it has
* anyway with no supply, and holds only that operating point); VDD, WAKE's source, the TRIM pins
* and the reference rail ramp together in 10 us, IREF at its 1 MHz value, IUPREF on
alter vdd dc = 0
alter @vdd[pwl] = [ 0 0 10u $&vd 1 $&vd ]
alter vrs dc = 0
alter @vrs[pwl] = [ 0 0 10u $&vr 1 $&vr ]
alter @vwk[pwl] = [ 0 0 10u $&vd 1 $&vd ]
alter vt0 dc = 0
alter @vt0[pwl] = [ 0 0 10u $&v0 1 $&v0 ]
alter vt1 dc = 0
alter @vt1[pwl] = [ 0 0 10u $&v1 1 $&v1 ]
alter vt2 dc = 0
alter @vt2[pwl] = [ 0 0 10u $&v2 1 $&v2 ]
alter vt3 dc = 0
alter @vt3[pwl] = [ 0 0 10u $&v3 1 $&v3 ]
save v(vdd) v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) v(trim0) v(trim1) v(trim2) v(trim3)
tran 10n 50u 0 2n
wrdata powerup.dat v(vdd) v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end

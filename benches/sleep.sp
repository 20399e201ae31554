sleep: WAKE falls from the settled loop once with CLK high and once with CLK low; then idle current
.param iref0=150n twake=1u
* default trim code 5 = 0101
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vectors that outlive a run are made here, in the const plot, before the first run
let vd = @vdd[dc]
let vh = vd/2
let tf1 = 0
let tf1e = 0
let tw2 = 0
let tw2e = 0
let tp2 = 0
let tf2 = 0
let tf2e = 0
let ir = 150e-9
let k = 0
while k < 3
  alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
  tran 10n 10u 0 2n
  meas tran cal_t1 when v(xdut.osc)=$&vh rise=3
  meas tran cal_t2 when v(xdut.osc)=$&vh rise=6
  let fm = 3/(cal_t2-cal_t1)
  let ir = ir*1e6/fm
  let k = k + 1
end
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
* first fall 10 ns after a CLK rise, 60 us after wake; wake again 3 us later
stop when time > 60u
tran 10n 135u 0 2n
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
let tp2 = tw2 + 60u
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd $&tf1 $&vd $&tf1e 0 $&tw2 0 $&tw2e $&vd ]
stop when time > $&tp2
resume
delete all
* second fall 10 ns after a CLK fall, then about 10 us asleep
stop when clk > $&vh
resume
delete all
stop when clk < $&vh
resume
delete all
let tf2 = time[length(time)-1] + 10n
let tf2e = tf2 + 1n
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd $&tf1 $&vd $&tf1e 0 $&tw2 0 $&tw2e $&vd $&tf2 $&vd $&tf2e 0 ]
resume
wrdata sleep.dat v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) i(vdd)
.endc
.end

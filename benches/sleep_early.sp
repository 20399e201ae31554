sleep_early: WAKE falls 5 us after a wake, while VCTRL still ramps and the VCO has no edge yet
.param iref0=150n twake=1u
.param b0=1 b1=0 b2=1 b3=0
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vd = @vdd[dc]
let vh = vd/2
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
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd 6u $&vd 6.001u 0 ]
tran 10n 40u 0 2n
wrdata sleep_early.dat v(wake) v(clk) v(xdut.osc) v(xdut.vctrl) v(xdut.vco) i(vdd)
.endc
.end

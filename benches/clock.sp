clock: the whole generator at its default code with a 1 MHz canary, in steady state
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
let ftarget = 1e6
let ir = 150e-9
let k = 0
* IREF calibration; the canary's frequency is close to proportional to IREF
while k < 3
  alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
  tran 10n 10u 0 2n
  meas tran cal_t1 when v(xdut.osc)=$&vh rise=3
  meas tran cal_t2 when v(xdut.osc)=$&vh rise=6
  let fm = 3/(cal_t2-cal_t1)
  let ir = ir*ftarget/fm
  let k = k + 1
end
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
tran 10n 75u 0 2n
wrdata clock.dat v(xdut.osc) v(clk) i(vdd) v(xdut.vctrl)
.endc
.end

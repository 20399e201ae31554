wake: the whole generator from sleep, then a canary step from 1 MHz to 500 kHz at 61 us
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
* IREF calibration at 1 MHz, then at 500 kHz: frequency close to proportional to IREF
let ir = 150e-9
let irs = vector(2)
let j = 0
while j < 2
  let ftarget = 1e6/(1 + j)
  let k = 0
  while k < 3
    alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
    let tc = 10e-6*(1 + j)
    tran 10n $&tc 0 2n
    meas tran cal_t1 when v(xdut.osc)=$&vh rise=3
    meas tran cal_t2 when v(xdut.osc)=$&vh rise=6
    let fm = 3/(cal_t2-cal_t1)
    let ir = ir*ftarget/fm
    let k = k + 1
  end
  let irs[j] = ir
  let j = j + 1
end
let ir1 = irs[0]
let ir2 = irs[1]
alter @iref[pwl] = [ 0 $&ir1 61u $&ir1 61.001u $&ir2 1 $&ir2 ]
tran 10n 115u 0 2n
wrdata wake.dat v(xdut.osc) v(clk) v(wake)
.endc
.end

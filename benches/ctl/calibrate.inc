* IREF for a canary at ftarget: three short runs of tcal, the frequency close to proportional
* to IREF; leaves ir
let k = 0
while k < 3
  alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
  tran 10n $&tcal 0 2n
  meas tran cal_t1 when v(xdut.osc)=$&vh rise=3
  meas tran cal_t2 when v(xdut.osc)=$&vh rise=6
  let fm = 3/(cal_t2-cal_t1)
  let ir = ir*ftarget/fm
  let k = k + 1
end

* one IREF correction at a pause at tnow, from the last two canary periods before it (the
* frequency close to proportional to IREF); leaves ir and sets it on the source
let tw = tnow - 3.2e-6
meas tran cal_t1 when v(xdut.osc)=$&vh rise=1 td=$&tw
meas tran cal_t2 when v(xdut.osc)=$&vh rise=3 td=$&tw
let fm = 2/(cal_t2-cal_t1)
let ir = ir*ftarget/fm
alter @iref[pwl] = [ 0 $&ir 1 $&ir ]

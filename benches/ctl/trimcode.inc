* the tester's trim step, at a pause at tnow: the ratio over the 10 canary cycles before tnow
* from the count of CLK rising edges (+-1 edge, +-1.3%), the code that brings it to 7.5 by
* R ~ (C_UP/C_DN)^0.9 from the code cn in force, clamped to 0..15, set on the TRIM pins.
* Leaves rr (the estimate at the old code) and cn (the new code).
let tw = tnow - 11.2e-6
meas tran est_a when v(xdut.osc)=$&vh rise=1 td=$&tw
meas tran est_b when v(xdut.osc)=$&vh rise=11 td=$&tw
let est_hi = v(clk) gt vh
let est_n = length(est_hi)
let est_up = (est_hi[1,est_n-1] - est_hi[0,est_n-2]) gt 0.5
let est_t = time[1,est_n-1]
let rr = mean(est_up*(est_t gt est_a)*(est_t lt est_b))*(est_n-1)/10
let cn = floor(6*((10 + cn)/6)*(7.5/rr)^(1/0.9) - 10 + 0.5)
if cn < 0
  let cn = 0
end
if cn > 15
  let cn = 15
end
let b0 = cn - 2*floor(cn/2)
let b1 = floor(cn/2) - 2*floor(cn/4)
let b2 = floor(cn/4) - 2*floor(cn/8)
let b3 = floor(cn/8)
let v0 = vd*b0
let v1 = vd*b1
let v2 = vd*b2
let v3 = vd*b3
alter vt0 dc = $&v0
alter vt1 dc = $&v1
alter vt2 dc = $&v2
alter vt3 dc = $&v3
echo "trim step at $&tnow s: estimate $&rr, code $&cn"

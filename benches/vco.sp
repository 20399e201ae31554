vco: gt_vco loaded by the discharge cell and the buffer into 150 fF, VCTRL through 10 kOhm
vddv vdd 0 {vdd}
vddl vddl 0 {vdd}
vc vcs 0 dc 0.47
rc vcs vctrl 10k
vwk wks 0 pwl(0 0 100n 0 101n {vdd})
rwk wks wake 1k
* the drawn core's children, from their own files (the core's cell hides them)
.include $ROOT/cells/gt_vco.spice
.include $ROOT/cells/gt_discharge.spice
xdut vdd 0 wake vctrl vco vrun gt_vco
xdis vddl 0 vco vctrl gt_discharge
xbuf vddl 0 vco out gt_buffer
cout out 0 150f
* estimated wire loads: VCO net to the discharge cell and to the buffer, VRUN to the boost cell
cwvco vco 0 11f
cwrun vrun 0 6f
.ic v(xdut.en)=0

.control
set num_threads=1
* vd and vh live in the constants plot, so every run's plot sees them; the search keeps its
* state in variables (a vector made by let belongs to the plot of the run it was made in)
let vd = @vddv[dc]
let vh = vd/2
save v(vco) v(out) v(vctrl) i(vddv)

* f_low: the ring stops at VCTRL = 0, so the figure is a bound, (rising edges + 1) over 100 us
alter vc dc = 0
tran 0.5u 105u 5u
let hi = v(vco) gt vh
let nlow = length(hi)
let edges = hi[1,nlow-1] - hi[0,nlow-2]
let nrise = mean(edges gt 0.5)*(nlow-1)
let flow = (nrise + 1)/100e-6
echo "f_low_hz = $&flow"

* f_high: VCTRL source at vdd, whole periods in 0.13..0.2 us
alter vc dc = $&vd
tran 0.1n 0.2u
* rising edges of the whole run, then those after 0.13 us (gating the level first would count
* the gate's own opening as an edge when the VCO is high at 0.13 us)
let hh = v(vco) gt vh
let nh = length(hh)
let hedges = (hh[1,nh-1] - hh[0,nh-2])*(time[1,nh-1] gt 0.13e-6)
let nhr = mean(hedges gt 0.5)*(nh-1)
meas tran hi_t1 when v(vco)=vh rise=1 td=0.13u
meas tran hi_t2 when v(vco)=vh rise=last
let fhigh = (nhr - 1)/(hi_t2 - hi_t1)
echo "f_high_hz = $&fhigh"

* VCTRL for 7.5 MHz: run 0 at 0.46 V (60 mV higher, up to four times, while it gives under
* three rising edges after 0.6 us: fast nmos with slow pmos at 1.5 V and 0 C), run 1 from an
* assumed 35 mV per e-fold, run 2 by secant
set vs = 0.46
set k0 = 0
while $k0 < 5
  alter vc dc = $vs
  tran 1n 1.4u
  let h0 = v(vco) gt vh
  let n0 = length(h0)
  let e0 = (h0[1,n0-1] - h0[0,n0-2])*(time[1,n0-1] gt 0.6e-6)
  let nr0 = mean(e0 gt 0.5)*(n0-1)
  if nr0 > 2
    set k0 = 9
  else
    let vsn = $vs + 0.06
    set vs = "$&vsn"
    let kn = $k0 + 1
    set k0 = "$&kn"
  end
end
meas tran s0_t1 when v(vco)=vh rise=1 td=0.6u
meas tran s0_t2 when v(vco)=vh rise=last
meas tran s0_vc avg v(vctrl) from=$&s0_t1 to=$&s0_t2
let f0 = (nr0 - 1)/(s0_t2 - s0_t1)
set vb = "$&s0_vc"
set fb = "$&f0"
echo "search run 0: source $vs V, pin $vb V, $fb Hz"
let vnext = $vb + 0.035*ln(7.5e6/$fb)
let vsn = $vs + vnext - $vb
set vs = "$&vsn"
* near 7.5 MHz: 10 periods from the 3rd rising edge
set k = 1
set tstop = 2.7u
while $k < 3
  alter vc dc = $vs
  tran 1n $tstop
  meas tran sr_t1 when v(vco)=vh rise=3
  meas tran sr_t2 when v(vco)=vh rise=13
  meas tran sr_vc avg v(vctrl) from=$&sr_t1 to=$&sr_t2
  let fnow = 10/(sr_t2 - sr_t1)
  set va = $vb
  set fa = $fb
  set vb = "$&sr_vc"
  set fb = "$&fnow"
  echo "search run $k: source $vs V, pin $vb V, $fb Hz"
  let vnext = $vb + ($vb - $va)*ln(7.5e6/$fb)/ln($fb/$fa)
* the pin sits below the source by the discharge cell's mean current through 10 kOhm
  let vsn = $vs + vnext - $vb
  set vs = "$&vsn"
  let kn = $k + 1
  set k = "$&kn"
* run 2 is within a few % of 7.5 MHz: its 13th rising edge comes before 2.25 us
  set tstop = 2.25u
end
let v7 = vnext
echo "vctrl_7m5_v = $&v7"
let code = 45*v7/(vd - v7) - 10
echo "code_needed = $&code"

* duty at the buffer output and the block's own supply current, last search run
let tsum = 0
let j = 3
while j < 13
  meas tran du_r when v(out)=vh rise=$&j
  meas tran du_f when v(out)=vh fall=1 td=$&du_r
  let tsum = tsum + du_f - du_r
  let j = j + 1
end
meas tran du_ra when v(out)=vh rise=3
meas tran du_rb when v(out)=vh rise=13
let duty = 100*tsum/(du_rb - du_ra)
echo "duty_pct = $&duty"
meas tran ib_avg avg i(vddv) from=$&sr_t1 to=$&sr_t2
let idd = -1e6*ib_avg
echo "idd_7m5_ua = $&idd"
.endc
.end

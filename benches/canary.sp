canary: gt_canary alone, OSC loaded by its next stages on their own supply; 1 MHz with a WAKE fall in each OSC phase, then 100 kHz
.param iref0=150n
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref 0 iref pwl(0 {iref0} 1 {iref0})
* the source ends at its compliance: a diode to the bench's reference rail vrs (VDD - 0.5 V)
* takes its current while the IP holds the pin open, asleep (review R14)
vrs rs 0 {vdd-0.5}
drs iref rs dclamp
.model dclamp d(is=1e-15)
vwk wks 0 pwl(0 0 1u 0 1.001u {vdd})
rwk wks wake 1k
xdut vdd 0 wake iref osc pb gt_canary
* boost cell awake with the canary (VRUN with WAKE), code 5; I_UP's reference on its own source
xbst vddl 0 wake wake osc trim0 0 trim2 0 iupref vctrl gt_boost
rt0 vddl trim0 1k
rt2 vddl trim2 1k
iup 0 iupref dc 10n
dus iupref rs dclamp
* test output: TEST low through 1 kOhm, OSCT loaded by the test-mode input and its wire
xosc vddl 0 test osc osct gt_oscout
rtst 0 test 1k
cosct osct 0 50f
* estimated OSC wire (canary to boost, as in gyrotrack.spice)
cwosc osc 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vectors that outlive a run are made here, in the const plot, before the first run
let vd = @vdd[dc]
let vh = vd/2
let ir = 150e-9
let ir1 = 0
let ir2 = 0
let tf1 = 0
let tf1e = 0
let tw2 = 0
let tw2e = 0
let tp2 = 0
let tf2 = 0
let tf2e = 0
let tend = 0
let k = 0
save v(osc) v(wake) i(vdd)
* IREF for 1 MHz: the frequency is close to proportional to IREF
while k < 3
  alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
  tran 10n 10u 0 2n
  meas tran cal_t1 when v(osc)=$&vh rise=3
  meas tran cal_t2 when v(osc)=$&vh rise=6
  let fm = 3/(cal_t2-cal_t1)
  let ir = ir*1e6/fm
  let k = k + 1
end
let ir1 = ir
let irn = ir1*1e9
echo "iref_1m_na = $&irn"
* 1 MHz run: steady cycles, a WAKE fall in each OSC phase, sleep and a second wake
alter @iref[pwl] = [ 0 $&ir1 1 $&ir1 ]
* each pause waits for an edge: first the opposite level, then the crossing
stop when time > 14u
tran 10n 40u 0 2n
delete all
stop when osc < $&vh
resume
delete all
stop when osc > $&vh
resume
delete all
let tf1 = time[length(time)-1] + 100n
let tf1e = tf1 + 1n
let tw2 = tf1 + 5u
let tw2e = tw2 + 1n
let tp2 = tw2 + 8u
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd $&tf1 $&vd $&tf1e 0 $&tw2 0 $&tw2e $&vd ]
stop when time > $&tp2
resume
delete all
stop when osc > $&vh
resume
delete all
stop when osc < $&vh
resume
delete all
let tf2 = time[length(time)-1] + 100n
let tf2e = tf2 + 1n
let tend = tf2 + 6u
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd $&tf1 $&vd $&tf1e 0 $&tw2 0 $&tw2e $&vd $&tf2 $&vd $&tf2e 0 ]
stop when time > $&tend
resume
delete all
wrdata canary_1m.dat v(wake) v(osc) i(vdd)
* IREF for 100 kHz, then a 100 kHz run awake
alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd ]
let ir = ir1/10
let k = 0
while k < 3
  alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
  tran 100n 75u 0 20n
  meas tran cal_t1 when v(osc)=$&vh rise=3
  meas tran cal_t2 when v(osc)=$&vh rise=6
  let fm = 3/(cal_t2-cal_t1)
  let ir = ir*1e5/fm
  let k = k + 1
end
let ir2 = ir
let irn = ir2*1e9
echo "iref_100k_na = $&irn"
alter @iref[pwl] = [ 0 $&ir2 1 $&ir2 ]
tran 100n 135u 0 20n
wrdata canary_100k.dat v(wake) v(osc) i(vdd)
.endc
.end

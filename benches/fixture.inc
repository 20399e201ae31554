* whole-generator fixture; the deck sets iref0, twake and the code bits b0..b3. gyrotrack is the
* drawn macro's extraction (flat), which signoff puts in the bench's netlist
vdd vdd 0 {vdd}
* bench references from their own sources, not the VDD pin (review R7); the deck calibrates IREF.
* Each source ends at its compliance: a diode to the bench's reference rail vrs, VDD - 0.5 V, takes
* its current while the IP holds its pin open asleep (review R14); vpiref and vpiup read each pin
vrs rs 0 {vdd-0.5}
iref 0 irs pwl(0 {iref0} 1 {iref0})
drs irs rs dclamp
vpiref irs iref 0
iup 0 ius dc 10n
dus ius rs dclamp
vpiup ius iupref 0
.model dclamp d(is=1e-15)
* wake edge through 1 kOhm, 1 ns
vwk wks 0 pwl(0 0 {twake} 0 {twake+1n} {vdd})
rwk wks wake 1k
* trim code
vt0 t0s 0 {vdd*b0}
rt0 t0s trim0 1k
vt1 t1s 0 {vdd*b1}
rt1 t1s trim1 1k
vt2 t2s 0 {vdd*b2}
rt2 t2s trim2 1k
vt3 t3s 0 {vdd*b3}
rt3 t3s trim3 1k
* test mode off; OSCT loaded as by the test-mode input and its wire
vtst tsts 0 0
rtst tsts test 1k
xdut vdd 0 wake iref iupref trim0 trim1 trim2 trim3 clk test osct gyrotrack
cosct osct 0 50f
* the converter's switch-driver input
cload clk 0 150f
* start asleep, the VCO's enable latch at 0 (review R10)
.ic v(xdut.xcore_xvco_en)=0

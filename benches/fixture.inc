* Whole-generator fixture, included by the clock, wake and sleep decks.
* Parameters the including deck sets: iref0 (initial IREF guess), twake (wake edge time) and
* b0..b3 (trim code bits).
.include $ROOT/cells/gt_core.spice
.include $ROOT/cells/gyrotrack.spice
vdd vdd 0 {vdd}
* Bench references: IREF and IUPREF come from the bench's own current sources (not from the IP's
* VDD pin) into the IP's NMOS diodes. IREF is calibrated on the canary by the deck.
iref 0 iref pwl(0 {iref0} 1 {iref0})
iup 0 iupref dc 10n
* WAKE from a source through 1 kOhm with 1 ns edges; the bench starts asleep.
vwk wks 0 pwl(0 0 {twake} 0 {twake+1n} {vdd})
rwk wks wake 1k
* Trim code: static levels through 1 kOhm
vt0 t0s 0 {vdd*b0}
rt0 t0s trim0 1k
vt1 t1s 0 {vdd*b1}
rt1 t1s trim1 1k
vt2 t2s 0 {vdd*b2}
rt2 t2s trim2 1k
vt3 t3s 0 {vdd*b3}
rt3 t3s trim3 1k
* Test mode off: TEST low through 1 kOhm; OSCT loaded as by the test-mode input and its wire
vtst tsts 0 0
rtst tsts test 1k
xdut vdd 0 wake iref iupref trim0 trim1 trim2 trim3 clk test osct gyrotrack
cosct osct 0 50f
* The converter's switch-driver input
cload clk 0 150f
* Asleep at the start: the VCO's enable latch holds 0 (its defined sleep state)
.ic v(xdut.xcore.xvco.en)=0

ratio: gt_core with its trim code, OSC from a source at fosc through 1 kOhm, buffer into 150 fF, VCTRL started at vic
* the script sets code, fosc, vic and ncyc, and supplies the model header and the netlists
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.param tosc={1/fosc} td={0.5/fosc} tstop={td + ncyc/fosc + 20n}
vdd vdd 0 {vdd}
* canary-like clock as in the core bench: 2 ns edges, 50% duty
vosc oscs 0 pulse(0 {vdd} {td} 2n 2n {tosc/2-2n} {tosc})
rosc oscs osc 1k
iup 0 iupref dc 10n
* awake from the start: WAKE high, the VCO's latch set, VCTRL near its balance
vwk wake 0 {vdd}
vt0 t0s 0 {vdd*b0}
rt0 t0s trim0 1k
vt1 t1s 0 {vdd*b1}
rt1 t1s trim1 1k
vt2 t2s 0 {vdd*b2}
rt2 t2s trim2 1k
vt3 t3s 0 {vdd*b3}
rt3 t3s trim3 1k
* IBP at VDD: the start preset off, VCTRL starts at vic
xdut vdd 0 wake osc trim0 trim1 trim2 trim3 iupref vctrl vco vrun vdd gt_core
xbuf vdd 0 vco clk gt_buffer
cload clk 0 150f
* s1 held high at the start so the ring leaves its balanced point at once
.ic v(vctrl)={vic} v(xdut.xvco_en)={vdd} v(xdut.xvco_s1)={vdd}
.tran 10n {tstop} 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(clk) v(vctrl)
run
wrdata ratio.dat v(osc) v(clk) v(vctrl)
.endc
.end

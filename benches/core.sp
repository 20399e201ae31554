core: gt_core alone, OSC from a 1 MHz source through 1 kOhm, the corner's trim code
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vdd vdd 0 {vdd}
* canary-like clock: 2 ns edges, 50% duty
vosc oscs 0 pulse(0 {vdd} 2u 2n 2n 498n 1u)
rosc oscs osc 1k
iup 0 iupref dc 10n
* the source ends at its compliance: a diode to the bench's reference rail vrs (VDD - 0.5 V)
* takes its current while the IP holds the pin open, before the wake (review R14)
vrs rs 0 {vdd-0.5}
dus iupref rs dclamp
.model dclamp d(is=1e-15)
vwk wks 0 pwl(0 0 1u 0 1.001u {vdd})
rwk wks wake 1k
* the canary's pmos bias at 1 MHz: its diode (W 1, L 1) carrying the corner's IREF from the wake
* on, near VDD before it as the canary leaves it asleep; on its own supply, out of idd_ua. The
* sink's compliance diode to vrs as on the other sources, off while the diode carries IREF (IBP
* sits 0.85..1 V below VDD; from the rail into IBP it took 15..28% of IREF, design notes)
vdb vdb 0 {vdd}
xpd ibp ibp vdb vdb sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibp ibp 0 pwl(0 0 1u 0 1.001u {iref})
dbp ibp rs dclamp
vt0 t0s 0 {vdd*b0}
rt0 t0s trim0 1k
vt1 t1s 0 {vdd*b1}
rt1 t1s trim1 1k
vt2 t2s 0 {vdd*b2}
rt2 t2s trim2 1k
vt3 t3s 0 {vdd*b3}
rt3 t3s trim3 1k
xdut vdd 0 wake osc trim0 trim1 trim2 trim3 iupref vctrl vco vrun ibp gt_core
* next stage: the buffer into 150 fF, on the same vdd (idd_ua is core and buffer)
xbuf vdd 0 vco clk gt_buffer
.include $ROOT/cells/gt_buffer.spice
cload clk 0 150f
.ic v(xdut.xvco_en)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(vco) v(vctrl) v(ibp) i(vdd)
* the preset settles the loop 25..35 us after the wake: the last 20 canary cycles are settled
tran 10n 50u 0 2n
wrdata core.dat v(osc) v(vco) v(vctrl) v(ibp) i(vdd)
.endc
.end

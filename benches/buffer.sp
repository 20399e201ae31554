buffer: gt_buffer into 150 fF from a 7.5 MHz edge through a copy of the VCO's output stage
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vck cks 0 pulse(0 {vdd} 2u 1n 1n {66.6667n-1n} 133.3333n)
rck cks ck 1k
* copy of gt_vco's output stage: clk -> clkb -> VCO
xd1n ckb ck 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p ckb ck vddl vddl sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n vco ckb 0 0 sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xd2p vco ckb vddl vddl sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* the VCO net's other load: the discharge cell (VCTRL held near its 7.5 MHz level through 10 kOhm)
xdis vddl 0 vco vctrl gt_discharge
vc vcs 0 dc 0.45
rc vcs vctrl 10k
cvc vctrl 0 1p
* estimated wire loads of the VCO net: in gt_core (6 fF) and to the buffer (5 fF)
cwvco vco 0 11f
xdut vdd 0 vco out gt_buffer
cout out 0 150f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vco) v(out) i(vdd)
tran 10p 4.7u 0 20p
wrdata buffer.dat v(vco) v(out) i(vdd)
.endc
.end

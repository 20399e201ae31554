* gt_discharge: each VCO cycle charges C_DN to VCTRL (phase A, MN3) and empties it to VSS
* (phase B, MN4); the phases never overlap, so VCTRL never meets VSS.
.subckt gt_discharge VDD VSS VCO VCTRL
* pfets that are off asleep (A6, B8) at L = 0.2 and 1.2x wide: about 21 nA each at ff_hot at
* L = 0.15 (design notes)
* input: one minimum gate on the VCO net
XMNI vcob VCO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI vcob VCO VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pa = nor(VCO, pbd), pb = nor(vcob, pad); pmos stacks 4x for even edges
XMA1 pa VCO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2 pa pbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3 pam VCO VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMA4 pa pbd pam VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB1 pb vcob VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 pb pad VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 pbm vcob VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB4 pb pad pbm VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* two inverter delays each side: the non-overlap (about 0.4 ns at tt), and the switch drivers
XMA5 pan pa VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA6 pan pa VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA7 pad pan VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA8 pad pan VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB5 pbn pb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB6 pbn pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB7 pbd pbn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB8 pbd pbn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum: about 0.3 ns to settle 56 fF, and channel charge (about 0.5 fC) only 2% of
* C_DN*VCTRL, systematic and trimmed out
XMN3 Y pad VCTRL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 Y pbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C_DN: six units (review R1: the only whole count that closes the trim range), one instance each
XCD0 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD2 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD3 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD4 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD5 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends gt_discharge

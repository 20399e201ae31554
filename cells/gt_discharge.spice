* gt_discharge: the charge-balance sink of the loop. On each VCO cycle C_DN (6 MIM units) is
* charged to VCTRL (phase A, MN3 Y-VCTRL) and then emptied to VSS (phase B, MN4 Y-VSS), taking
* C_DN*VCTRL from C_CTRL per VCO cycle. The phases come from a NOR-latch non-overlap generator,
* so VCTRL is never connected to VSS.
* Timing: at 7.5 MHz a phase lasts about 65 ns; the switches settle C_DN (56 fF) with a time
* constant of about 0.3 ns (estimate: MN3 about 5 kOhm with VCTRL near 0.45 V), so the charge is
* complete up to well above 50 MHz. Non-overlap: two inverter delays at L = 0.15 (about 0.2 ns each at 1.8 V,
* under 1 ns at ss_cold), enough that MN3 is off before MN4 turns on.
.subckt gt_discharge VDD VSS VCO VCTRL
* input inverter: the VCO output sees one minimum gate here
XMNI vcob VCO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI vcob VCO VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* phase A request = VCO low: pa = NOR(VCO, pbd); phase B request = VCO high: pb = NOR(vcob, pad)
* NOR A (minimum devices, PMOS stack 2x wide to keep rise and fall alike)
XMA1 pa VCO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2 pa pbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3 pam VCO VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMA4 pa pbd pam VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NOR B
XMB1 pb vcob VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 pb pad VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 pbm vcob VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB4 pb pad pbm VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* delay pairs (two inverters each): set the non-overlap, and buffer the switch gates
XMA5 pan pa VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA6 pan pa VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA7 pad pan VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA8 pad pan VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB5 pbn pb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB6 pbn pb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB7 pbd pbn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB8 pbd pbn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MN3: Y to VCTRL in phase A. Minimum size: its channel charge (about 0.5 fC) is about 2% of
* C_DN*VCTRL (about 25 fC), systematic and trimmed out; larger would only add injection.
XMN3 Y pad VCTRL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MN4: Y to VSS in phase B
XMN4 Y pbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C_DN: six unit MIM capacitors (2 x 2 um, 9.25 fF each at typical), one instance each so every
* unit takes its own mismatch draw; top plate (c0) on Y, bottom plate on VSS.
XCD0 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD2 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD3 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD4 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCD5 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends gt_discharge

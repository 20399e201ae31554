* gt_start: the start-up preset of VCTRL. A replica of the VCO's starver compares VCTRL with a
* share of IREF taken from the canary's pmos bias: below the trip the excess is mirrored up and
* lifts VCTRL; above it the replica takes it all and the block adds nothing. IREF sets the
* canary's rate, so the trip follows the balance with the rate and the corner, and the start
* stops below balance at 100 kHz as at 1 MHz. No flag: a glitch or a supply ramp leaves
* nothing armed.
.subckt gt_start VDD VSS IBP VCTRL VRUN
* reference IREF/4: four of the canary's pmos starver unit (W 1, L 1, carries IREF) in series,
* a ratio that holds from weak to strong inversion; IBP rests at VDD asleep, so all is off then
XSA1 sa1 IBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2 sa2 IBP sa1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3 sa3 IBP sa2 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA4 dt IBP sa3 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica of the VCO's starving nmos (L = 1), 8 um in four units: takes IREF/4 some 20..40 mV
* below the balance (12 um stopped 37..52 mV below at 1 MHz and the loop took 8 more cycles)
XDET1 dt VCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDET2 dt VCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDET3 dt VCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDET4 dt VCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dt held at VSS while VRUN is low: a reset under way with the canary still running charged dt,
* which then leaked out through its diode x400 onto VCTRL asleep (10.8 nA at tt, sleep bench)
XIP vrs VRUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN vrs VRUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCL dt vrs VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the excess into a diode, x20 into a pmos diode, x20 onto VCTRL: about 4 uA, 200 mV/us at
* 1 MHz, and a tenth of that at 100 kHz (at half that the ramp took 7 canary cycles at 100 kHz)
XDD dt dt VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDM1 rm dt VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=1 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XDM2 rm dt VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=1 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XDM3 rm dt VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=1 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XRP rm rm VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRO1 VCTRL rm VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRO2 VCTRL rm VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRO3 VCTRL rm VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRO4 VCTRL rm VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRO5 VCTRL rm VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRO6 VCTRL rm VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bleed IREF/4 into the pmos diode, a copy of the reference stack: once the excess stops it lifts
* rm to VDD, where the diode alone would creep up for tens of us and pass x20 its tail onto
* VCTRL (rm still 0.64 V below VDD 13 us after the stop at ss_cold)
XSB1 sb1 IBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2 sb2 IBP sb1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB3 sb3 IBP sb2 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB4 rm IBP sb3 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gt_start

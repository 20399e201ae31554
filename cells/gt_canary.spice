* gt_canary: 11-stage current-starved ring oscillator (the canary), Schmitt restore, WAKE stop
*
* Ports: VDD VSS WAKE IREF OSC
*   IREF  the bench pushes its reference current into the NMOS diode XMNREF from its own source;
*         that current sets the frequency, close to proportionally (block bench: IREF for 1 MHz
*         147 nA at tt, 116 nA at ss_cold, 184 nA at ff_hot; for 100 kHz 14.8, 10.8, 18.7 nA).
*         The pin sits near 0.6 V awake and is held at VSS asleep.
*   WAKE  high runs the ring.  Asleep (WAKE low and OSC low) every NMOS starving gate is at VSS
*         and every PMOS starving gate at VDD, which cuts the one IP branch from VDD (the PMOS
*         diode XMPD), and the ring is parked: N0 high through the NAND, odd nodes at VSS, even
*         nodes at VDD, the Schmitt output at VSS, so OSC is low and every gate input sits at a
*         rail (left between the rails: only series-stack nodes that drive no gate).  WAKE falling
*         while OSC is high lets that high phase end at its own edge (the sleep gate waits for
*         OSC low), so OSC carries no runt into the boost cell.  At the wake edge the bias starts
*         from off: the first OSC edge comes about one period after WAKE, never early.
*   OSC   canary clock, rail to rail, to the boost cell's phase generator and the test mode.
*
* Devices: sky130_fd_pr nfet_01v8 / pfet_01v8; W, L in um; ad=as=W*0.29, pd=ps=2*(W+0.29).
* Starving units from an I-V sweep of the kit's devices (tt / ss_cold / ff_hot):
*   nfet W=0.42 L=2 at 100 nA: VGS 0.60 / 0.64 / 0.52 V
*   pfet W=1    L=1 at 100 nA: VSG 0.93 / 1.00 / 0.84 V  (0.5 V left at 1.5 V for the stage)
*
.subckt gt_canary VDD VSS WAKE IREF OSC

* ---- sleep gate: SLP = NOR(WAKE, OSC) is high only when WAKE is low and OSC is low; RUN is its
* complement.  SLP and RUN drive the bias cut-off and the parking devices; the NAND takes WAKE.
* XMRP at L=0.5: an L=0.15 PMOS leaks nA at ff_hot with the full supply across it.
XMGP1 GX WAKE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGP2 SLP OSC GX VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGN1 SLP WAKE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN2 SLP OSC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN RUN SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP RUN SLP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- bias: IREF is also NB, the NMOS starving gate line; PB is the PMOS starving gate line
* reference diode, the same unit as every NMOS starving device (1:1)
XMNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* asleep: IREF at VSS (the bench current goes to VSS here); off-current a few pA at ff_hot
XMNIRS IREF SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS side: an NMOS copy of IREF into the PMOS diode XMPD, the same unit as every PMOS starving
* device, so rise and fall currents match (duty near 50%)
XMNPM PB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* asleep: PB at VDD (diode and PMOS starving devices off)
XMPBS PB RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- ring: stage 0 is a starved NAND (N10, WAKE), stages 1..10 starved inverters
* (the NAND's WAKE PMOS goes straight to VDD: off while awake, it holds N0 high asleep)
* starving devices: NMOS 0.42/2, PMOS 1/1, the mirror units above (long L against DIBL: the
* frequency stays close to proportional to IREF from 0.5x to 2x of the 1 MHz current);
* switching devices 0.84/0.5: stronger than the starving units (W/L 1.68 against 0.21 and 1),
* and their gate area sets the node load, so 1 MHz needs about 150 nA at tt
XMP0S SP0 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0A N0 N10 SP0 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP0B N0 WAKE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0A N0 N10 X0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0B X0 WAKE SN0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0S SN0 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP1S SP1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 N1 N0 SP1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 N1 N0 SN1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1S SN1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP2S SP2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 N2 N1 SP2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 N2 N1 SN2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2S SN2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP3S SP3 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 N3 N2 SP3 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 N3 N2 SN3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3S SN3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP4S SP4 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 N4 N3 SP4 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 N4 N3 SN4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4S SN4 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP5S SP5 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 N5 N4 SP5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 N5 N4 SN5 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5S SN5 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP6S SP6 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 N6 N5 SP6 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 N6 N5 SN6 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6S SN6 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP7S SP7 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 N7 N6 SP7 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7 N7 N6 SN7 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7S SN7 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP8S SP8 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 N8 N7 SP8 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN8 N8 N7 SN8 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN8S SN8 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP9S SP9 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 N9 N8 SP9 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN9 N9 N8 SN9 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN9S SN9 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP10S SP10 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 N10 N9 SP10 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN10 N10 N9 SN10 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN10S SN10 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- sleep parking: odd nodes to VSS, even nodes to VDD (N0 by the NAND); small devices at
* L=0.5, a few pA off each, well under the ring's 100 kHz current at ff_hot (about 19 nA)
XMK1 N1 SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 N2 RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 N3 SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 N4 RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK5 N5 SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK6 N6 RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK7 N7 SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK8 N8 RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK9 N9 SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK10 N10 RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Schmitt restore on N10 (high when stopped).  Every path from VDD to VSS runs through a
* starving device, so the crowbar on the ring's slow edge (tens of ns) is bounded: the stacks are
* starved at 2 I, the feedback devices at I (their own starving units).  With the feedback weaker
* than the stack, the output turns once the opposite stack can no longer carry I, so the dead band
* of a starved gate becomes the hysteresis.  Trip levels on N10 (output 10% into its swing), block
* bench at 1 MHz: 1.27 V up / 0.61 V down at tt, 1.14 / 0.44 V at ss_cold, 1.57 / 0.56 V at ff_hot.
* A feedback device fed from a rail rides one VGS below it and put the upper trip within 20 mV of
* VDD.  Starving units one instance each (no m=).
XMSPS1 SSP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPS2 SSP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP1 SY N10 SSP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP2 S N10 SY VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN2 S N10 SX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1 SX N10 SSN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNS1 SSN IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNS2 SSN IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback: NMOS lifts SX while S is high, PMOS lowers SY while S is low, each from I
XMSNF SX S SFP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSFP1 SFP PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPF SY S SFN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSFN1 SFN IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* asleep: S to VSS (its stacks are starved off)
XMKS S SLP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output: S (low when stopped) -> B1 -> OSC (low when stopped)
* B1 at L=1 bounds its crowbar on S's edge (about 35 ns at 1 MHz); B2 drives OSC (10 fF of wire
* and the boost cell's input) with edges under 1 ns; B2's PMOS at L=0.5, since at L=0.15 it
* leaked 47 nA asleep at ff_hot
XMB1N B1 S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P B1 S VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2N OSC B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2P OSC B1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends gt_canary

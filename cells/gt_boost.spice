* gt_boost: canary-synchronized V_CTRL boost; phase 1 (OSC low) precharges X to VDD, phase 2
* (OSC high) shares X onto VCTRL. Rests in phase 1 asleep, where the canary holds OSC low.
.subckt gt_boost VDD VSS WAKE VRUN OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL
* pfets that are off asleep at L = 0.2 and 1.2x wide (G6, p1f, p2h, T*j, P1, SP): at L = 0.15
* each leaked about 21 nA per 0.84 um at ff_hot (design notes)
* phase request r2 = OSC: the canary parks OSC low asleep and always ends its high phase, so the
* boost rests in phase 1 asleep; WAKE in this gate let a WAKE glitch inside OSC's high phase end
* phase 2 and start a second share in the same canary cycle (up to 11 mV on VCTRL, review R19).
* Minimum devices, 1 MHz into a few fF
XMG1 r1 OSC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3 r1 OSC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG5 r2 r1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG6 r2 r1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* non-overlap: p1 = nor(r2, p2d), p2 = nor(r1, p1d); nor pmos stacks 4x for even edges
XMp1a p1 r2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1b p1 p2d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1c p1m r2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp1d p1 p2d p1m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp1e p1b p1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1f p1b p1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1g p1d p1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1h p1d p1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2a p2 r1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2b p2 p1d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2c p2m r1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp2d p2 p1d p2m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp2e p2b p2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2f p2b p2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2g p2d p2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2h p2d p2b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p2x: complement for the share gate's pmos
XMX1 p2x p2d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2 p2x p2d VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge; minimum: 500 ns to settle, and its drain counts against X's 3.8 fF budget
XMP1 X p1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* share switch: a transmission gate, since a lone pmos stops near |Vtp| and cannot bring X down
* to a subthreshold VCTRL. nmos W = 1: at ss_cold, 1.5 V, its source near 0.5 V with body effect,
* a minimum device left the share short by 3% at 0.51 V (mismatch bench); pmos minimum
XMSN X p2d VCTRL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP X p2x VCTRL VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* C_UP base: 10 units of 2 x 2 um, one instance each for their own mismatch draw
XCU0 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU1 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU2 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU3 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU4 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU5 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU6 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU7 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU8 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCU9 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* trim bit k: 2^k units onto X through a minimum transmission gate (off, it adds one junction)
XMT0i tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0j tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0n X TRIM0 B0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0p X tb0 B0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB0_0 B0 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMT1i tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1j tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1n X TRIM1 B1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1p X tb1 B1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1_0 B1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB1_1 B1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMT2i tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2j tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2n X TRIM2 B2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2p X tb2 B2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2_0 B2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB2_1 B2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB2_2 B2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB2_3 B2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMT3i tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3j tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3n X TRIM3 B3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3p X tb3 B3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_0 B3 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3_1 B3 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3_2 B3 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3_3 B3 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3_4 B3 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3_5 B3 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3_6 B3 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3_7 B3 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* C_CTRL: 19.4 pF (17.3 at low cap) keeps the loop gain per canary cycle under 0.5 (review R5)
XCC0 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC4 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC5 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC6 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC7 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC8 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCC9 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
* VCTRL reset while VRUN is low (review R4)
XMV1 vrunb VRUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2 vrunb VRUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L = 1: little off-leakage against I_UP's 2 nA, still empties 18 pF well inside 1 us
XMRST VCTRL vrunb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* I_UP = IUPREF/5, about 2 nA (1% of the 1 MHz boost rate, review R2); L = 4 for matching and
* output resistance at nA
* IUPREF pin to its diode, open asleep (review R14): the pin floats to its source's compliance;
* 1/0.5: fully on at 10 nA with its gate at VDD, L = 0.5 for pA off
XMNRS IUPREF VRUN upr VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference diode (IUPREF from the bench's own source, review R7); asleep it empties its own gate
* toward VSS, and XMNE cuts its copy
XMNR upr upr VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 copy, cut by VRUN so the pmos diode draws nothing asleep
XMNM upm upr upe VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE upe VRUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pmos diode: five units, one instance each
XMPD0 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD4 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the diode's gate at VDD asleep
XMPH upm VRUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: one unit against the diode's five; asleep and after any VRUN low XMPH parks upm at VDD
* and IUPREF's copy brings it down, about 12 us in a run before the kick (design notes); no kick:
* a WAKE glitch cleared its flag and its release put up to 10 mV on VCTRL (review R18, R19)
XMPO VCTRL upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stopping (WAKE low, VRUN still high): a weak pull-up on VCTRL, so a ring stalled early in the
* ramp reaches its last edge in microseconds, not by I_UP alone in a millisecond (design notes);
* L = 4, about 3 uA: a settled loop's last cycle gains only about 20 mV
XMK1 wakeb WAKE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 wakeb WAKE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK3 stopb VRUN km VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 km wakeb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK5 stopb VRUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK6 stopb wakeb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK VCTRL stopb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gt_boost

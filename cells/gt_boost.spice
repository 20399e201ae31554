* gt_boost: the canary-synchronized V_CTRL boost, the charge source of the loop.
* On each canary cycle, phase 1 (OSC low) precharges X, the top plate of C_UP, to VDD through MP1;
* phase 2 (OSC high) shares X onto VCTRL through a transmission gate. C_UP = 10 base units plus
* a binary 1, 2, 4, 8 array of the same 2 x 2 um cap_mim_m3_1 unit, each bit switched onto X by
* TRIM0..3, so C_UP/C_DN (C_DN = 6 units) spans 1.67 to 4.17 (2.5 : 1).
* The share switch is a transmission gate: a PMOS alone with its gate at 0 V stops near |Vtp|
* (0.5 to 0.8 V with body effect) and cannot bring X down to a subthreshold VCTRL of 0.36..0.52 V.
* I_UP (about 2 nA, 1% of the boost charge rate at 1 MHz) is a PMOS mirror from IUPREF: the bench
* pushes IUPREF (10 nA) into the NMOS diode MNR; MNM copies it 1:1 from the PMOS diode MPD (five
* units), and MPO (one unit) gives one fifth of it. VRUN low (asleep) resets VCTRL to 0 and cuts
* the I_UP branch, so asleep the block draws leakage only (an off trim bit's plate floats, as it
* does awake).
* With WAKE low, phase 2 is held off and the cell rests in phase 1 (X at VDD, share switch open).
.subckt gt_boost VDD VSS WAKE VRUN OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL
* --- phase generator: r2 = OSC AND WAKE (phase-2 request), r1 = its inverse ---
* NAND(OSC, WAKE) -> r1; minimum devices (1 MHz, a few fF of load)
XMG1 r1 OSC g1m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2 g1m WAKE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3 r1 OSC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4 r1 WAKE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG5 r2 r1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG6 r2 r1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* non-overlap: p1 = NOR(r2, p2d), p2 = NOR(r1, p1d); p1d, p2d two inverter delays later
XMp1a p1 r2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1b p1 p2d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1c p1m r2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp1d p1 p2d p1m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp1e p1b p1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1f p1b p1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp1g p1d p1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1h p1d p1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2a p2 r1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2b p2 p1d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2c p2m r1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp2d p2 p1d p2m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMp2e p2b p2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2f p2b p2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2g p2d p2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2h p2d p2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p1b (phase 1, active low) drives MP1; p2d and its inverse p2x drive the share gate
XMX1 p2x p2d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2 p2x p2d VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MP1: precharge X to VDD in phase 1; minimum width: X has a 500 ns phase to come back to VDD,
* and a small drain adds little fixed capacitance to X (budget 3.8 fF in all)
XMP1 X p1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* share transmission gate X -> VCTRL in phase 2 (p2d high): NMOS carries X down to VCTRL,
* PMOS the start near VDD; minimum size for least junction capacitance and channel charge
XMSN X p2d VCTRL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP X p2x VCTRL VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- C_UP: 10 base units on X, always connected ---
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
* --- trim bits: bit k switches 2^k units onto X through a minimum transmission gate; the
* TRIMk inverter makes its complement. The off gate adds only its junction to X. ---
XMT0i tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0j tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT0n X TRIM0 B0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0p X tb0 B0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB0_0 B0 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMT1i tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1j tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT1n X TRIM1 B1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1p X tb1 B1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1_0 B1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB1_1 B1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMT2i tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2j tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT2n X TRIM2 B2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2p X tb2 B2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2_0 B2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB2_1 B2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB2_2 B2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB2_3 B2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMT3i tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3j tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
* --- C_CTRL: 10 MIM plates of 31 x 31 um, 19.4 pF at typical (17.3 pF at low cap), so the loop
* gain per canary cycle stays under 0.5 (overshoot 0.2..0.5% in the wake bench) and the boost
* ripple is about 10 mV ---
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
* --- VRUN: its inverse drives the VCTRL reset ---
XMV1 vrunb VRUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2 vrunb VRUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset: brings VCTRL to within 5% of VDD of ground in under 1 us (sleep bench); L = 1 rather than
* 0.15 for less off-leakage against I_UP's 2 nA
XMRST VCTRL vrunb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- I_UP mirror. Long L (4 um) for matching and output resistance at nA levels ---
* MNR: NMOS diode that takes the bench's IUPREF (10 nA)
XMNR IUPREF IUPREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNM: 1:1 copy, switched by VRUN through MNE so the PMOS diode draws nothing asleep
XMNM upm IUPREF upe VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE upe VRUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MPD: PMOS diode of five units, each 1 x 4 um, one instance each
XMPD0 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD4 upm upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPH: holds the diode's gate at VDD while asleep (the mirror branch is cut)
XMPH upm VRUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MPO: output unit, 1/5 of the diode: I_UP = IUPREF/5 = 2 nA into VCTRL
XMPO VCTRL upm VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gt_boost

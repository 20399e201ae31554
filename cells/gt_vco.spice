* gt_vco: current-starved ring VCO of the charge-balance loop, with a glitch-free WAKE gate.
*
* Ports: VDD VSS WAKE VCTRL VCO VRUN
*   VCTRL  control voltage, subthreshold: 7.5 MHz at about 0.40 V (ff_hot), 0.45 V (tt) and
*          0.49 V (ss_cold) in the vco bench; it drives NMOS gates only
*   VCO    output clock, low while stopped
*   VRUN   en OR clock: high while enabled, falls only after the clock has stopped low
* Latch storage node: en (benches start asleep with .ic v(<path>.en)=0).
*
* Starving. XMNS, gate VCTRL, is the ring's NMOS starving device: every falling edge of every
* stage discharges through it into VSS, so the ring's mean current is its subthreshold drain
* current and fVCO follows it. Its drain vg is a common virtual ground for the five stages. A
* starver of this current density cannot sit in each stage: at VCTRL = 0.45 V (tt) the L = 1
* nfet_01v8 gives about 12 nA per um of width for about 0.7 fF per um of drain, so a stage whose
* starver drain swings by half the supply needs about 0.7 fF x 0.9 V / 12 nA = 50 ns. (A first
* draft built that way oscillated with a reduced swing that the Schmitt never crossed.) Shared,
* XMNS's drain moves only by the ripple on vg, and each stage's fall is limited instead by a
* small NMOS limiter (gate vb) between its output and vg. vb comes from a quarter-size copy of
* the VCTRL current (XMNM -> XMPM/XMPB -> XMNB stack) and is set so that vg settles at a mean of
* 0.15 (ss_cold), 0.19 (tt) and 0.24 V (ff_hot) at 7.5 MHz: XMNS stays saturated and remains
* the device that sets the frequency.
* PMOS side (review R3): each stage's rise is limited by a PMOS starver biased from vbp, a diode
* fed by XMNR1..4, a replica of the stage limiters (same gate vb, same source vg), so rise and fall
* currents match: the duty at the buffer output is 48..51% over the corners.
*
* Gate. Stage 1 is a NAND with en; its en pull-up is not starved (straight to VDD), so a stopped
* ring holds s1 high statically and the clock, the Schmitt-restored inversion of s1, low. en is a
* static D-latch of WAKE (transmission gates and inverters), transparent while the clock is low,
* and closed early, before s1 starts to fall (see s1e below): en can only fall while s1 is high
* and not yet falling, where the NAND output simply stays high. VRUN = en OR clock.
*
* Sleep (WAKE low, VRUN low, VCTRL reset to 0 by the boost cell): the bias nodes are clamped to
* their off rails by XMPC1, XMPC2, XMNC0 and XMNCG, the ring rests at its rails (XMK2..XMK5),
* and only leakage flows.

.subckt gt_vco VDD VSS WAKE VCTRL VCO VRUN

* ---- starving device and bias ----------------------------------------------------------------
* The NMOS starving device: W = 48 puts 7.5 MHz at VCTRL of about 0.45 V (tt). L = 1 against
* DIBL (its drain sits near 0.2 V, the mirror's near 0.8 V), and L = 1 gives more current per
* um than L = 0.5 in this kit, whose shorter channels have the higher Vth.
XMNS vg VCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Mirror of the VCTRL device at a quarter of its size (a quarter of its current), for vb only:
* vb sets how far vg sits above VSS, not the frequency, so a quarter saves current.
XMNM vbm VCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPM vbm vbm VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB vb vbm VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vb diode: three W=0.42 L=8 in series (L=24 in effect; a single L=20 device fails the model's
* parameter check at ss). Weak on purpose: vb ends 0.15..0.25 V above what the limiters need for
* their current, and that excess is where vg settles.
XMNB1 vb vb vbs1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB2 vbs1 vb vbs2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB3 vbs2 vb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Replica of a stage limiter (gate vb, source vg) feeding the PMOS starvers' diode. Both are
* four units of the stage device, two strings of two in series: one unit's W/L with four times
* its area. One replica sets every stage's rise current, so its mismatch moves duty and frequency
* together; as single units, 6 mismatch samples at ss_cold gave duty 45..53%, as 2x2 composites
* 8 samples gave 49..53%.
XMNR1 vbp vb xr1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 xr1 vb vg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR3 vbp vb xr2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR4 xr2 vb vg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1 vbp vbp xd1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 xd1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3 vbp vbp xd2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4 xd2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Sleep clamps (VRUN low): PMOS gates to VDD; vb and vg to VSS (vrb is VRUN inverted, below;
* vg would otherwise be left about 0.15 V below VSS by the VCTRL reset's coupling).
XMPC1 vbm VRUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 vbp VRUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC0 vb vrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCG vg vrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- ring: 5 stages; switches at the rails, limiters at the output ---------------------------
* (a limiter next to the output leaves only a small switch-side node to share charge with it)
* Stage 1: NAND(s5, en) -> s1. s1 also carries the Schmitt input, so its starver and limiter
* are 4x wide (s1's 20-80% edges are 14..25 ns at 7.5 MHz, rise and fall within 3 ns).
XMP1 p1 s5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPS1 s1 vbp p1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* en pull-up, not starved: holds s1 high while stopped
XMPE1 s1 en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC1 s1 vb n1 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN1 n1 s5 m1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE1 m1 en vg VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Stages 2..5: minimum switches; PMOS starver W=0.42 L=1 (the diode's unit) and limiter
* W=0.42 L=0.5 (the replica's unit); 2x in stage 5, whose s5 also drives the NAND and s1e.
XMP2 p2 s1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS2 s2 vbp p2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC2 s2 vb n2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 n2 s1 vg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 p3 s2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS3 s3 vbp p3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC3 s3 vb n3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 n3 s2 vg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 p4 s3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS4 s4 vbp p4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC4 s4 vb n4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 n4 s3 vg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 p5 s4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS5 s5 vbp p5 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC5 s5 vb n5 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 n5 s4 vg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rest keepers: with en low the ring is stopped with s1 high, so s2..s5 rest at L, H, L, H.
* These pull them there with unstarved minimum devices, so the stopped ring reaches its rails
* even when VCTRL is reset before the last edge has run round (and every node sleeps at a rail).
* Safe whenever en is low: s1 is then held high, and these are the levels it leads to.
XMK2 s2 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 s3 en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 s4 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK5 s5 en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Schmitt restore s1 -> clk (review R9) ---------------------------------------------------
* Outer devices L=0.5 and feedback devices L=4 limit the crowbar while s1 crosses: simulated
* alone at tt with 27 ns input ramps at 7.5 MHz and an inverter load, 0.29 uA; thresholds 0.99
* and 0.52 V. clk is the inversion of s1: low while stopped.
XMT1 tp s1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2 clk s1 tp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3 VSS clk tp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4 tn s1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5 clk s1 tn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT6 VDD clk tn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output: clk -> clkb -> VCO ---------------------------------------------------------------
XMB1P clkb clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1N clkb clk VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VCO driver: the discharge and buffer inputs and the wire, about 17 fF
XMB2P VCO clkb VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMB2N VCO clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* ---- WAKE latch: D = WAKE, transparent while clk is low and s1e is high -----------------------
* s1e is an unstarved copy of the stage-1 NAND, NAND(s5, en). While running it falls as soon as
* s5 rises, before the starved s1 has moved, and closes the latch: en can never fall while s1 is
* falling, which would pull s1 back up mid-edge and leave a runt on the clock. (Gated on the
* clock alone, a WAKE fall about 3 ns before a clock rise gave 0.9 and 2.6 ns runts at ss_cold.)
* The latch now decides 24..31 ns before the clock's rising edge; across that instant, in 50 ps
* steps at each corner, the outcome is either no further pulse or one of at least 99% of the
* normal width.
* Stopped (en low), s1e is high and the latch passes WAKE at once. L = 0.5 on the s5 inputs
* keeps the crowbar small on s5's slow edges.
XMF1P s1e s5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2P s1e en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1N s1e s5 xf VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2N xf en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3P s1eb s1e VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3N s1eb s1e VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1P wb WAKE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1N wb WAKE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input path: two transmission gates in series, on while clk is low and while s1e is high
XMG1N wx clkb wb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1P wx clk wb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3N enb s1e wx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3P enb s1eb wx VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* storage loop enb -> en -> fb -> (feedback gates, one on while clk is high, one while s1e is low)
XML2P en enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2N en enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3P fb en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3N fb en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2N enb clk fb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2P enb clkb fb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4N enb s1eb fb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4P enb s1e fb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- VRUN = en OR clk (NOR, then inverter) -----------------------------------------------------
XMR1P rp en VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2P vrb clk rp VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1N vrb en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2N vrb clk VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VRUN drives the boost cell's reset and I_UP gates and the clamps above
XMR3P VRUN vrb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR3N VRUN vrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gt_vco

* gt_oscout: OSCT = OSC and TEST, the canary clock for production test; low while TEST is low.
.subckt gt_oscout VDD VSS TEST OSC OSCT
* nand: minimum, about 1.7 fF on OSC
XMN1 nb OSC nm VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 nm TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 nb OSC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 nb TEST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fan-out about 8 into 50 fF of test-mode input and wire; the pmos, off asleep, at L = 0.2 and
* 1.2x wide: 54 nA of leakage at ff_hot at L = 0.15
XMN3 OSCT nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 OSCT nb VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends gt_oscout

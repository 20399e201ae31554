* gt_buffer: four inverters, taper about 3.4, VCO output to 150 fF; even, so a stopped clock
* stays low. pmos 2x nmos; L = 0.15, since the load sets the speed, except in the pmos that are
* off asleep (stages 2 and 4): at L = 0.15 a pmos leaks about 25 nA per um at ff_hot, at L = 0.2
* 0.05 nA, with 83% of the drive at ff and 67% at ss; those are 1.2x wider.
.subckt gt_buffer VDD VSS IN OUT
* minimum: about 1.7 fF on the VCO
XMN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 3.5x
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.6 L=0.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
* 3.3x
XMN3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 3x: about 50 fF of gate into 150 fF
XMN4 OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMP4 OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends gt_buffer

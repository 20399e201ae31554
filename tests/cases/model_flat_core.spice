* a flat extracted gt_core, cut down by hand: two devices and one wire of each kind
.subckt gt_core VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN IBP
X0 xboost_x VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 xvco_s3 xvco_s2 xvco_vg VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 xboost_x VSS 10f
C1 xboost_x VCTRL 1e-15
C2 xboost_b1 xboost_b3 2e-15
C3 xdis_y xboost_x 3e-15
C4 xdis_y OSC 0.5e-15
C5 VCO VSS 2e-15
C6 VCTRL VSS 100e-15
C7 VRUN VCO 1e-15
C8 net_1_2 xvco_vg 0.3e-15
C9 net_1_2 VDD 0.2e-15
C10 xstart_dt VCTRL 1.5e-15
C11 xstart_rm xboost_x 0.4e-15
C12 xstart_dt VCO 0.6e-15
C13 IBP VSS 2e-15
C14 xstart_dt xstart_rm 1e-15
.ends gt_core
.subckt gt_buffer VDD VSS IN OUT
.ends gt_buffer

* a flat gt_core with the port list it had before IBP
.subckt gt_core VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN
C0 xboost_x VSS 1f
.ends gt_core

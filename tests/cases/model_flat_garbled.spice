* a flat gt_core whose capacitor line lost its value
.subckt gt_core VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN IBP
C0 xboost_x VSS
.ends gt_core

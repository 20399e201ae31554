* a flat gt_core with a net that no schematic block has
.subckt gt_core VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN IBP
C0 xboost_nosuch VSS 1f
.ends gt_core

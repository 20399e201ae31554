* a flat gt_core with a start-preset net that gt_start does not have
.subckt gt_core VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN IBP
C0 xstart_nosuch VCTRL 1f
.ends gt_core

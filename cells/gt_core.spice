* gt_core: the loop core -- boost cell, discharge cell and VCO -- the part drawn as one layout.
* Level above the leaf blocks: decks .include it (it is not a signoff cell). Drawn as one layout
* (layout/gt_core.py), whose extraction carries the wires between the blocks.
.subckt gt_core VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN IBP
xboost VDD VSS WAKE VRUN OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL gt_boost
xdis VDD VSS VCO VCTRL gt_discharge
xvco VDD VSS WAKE VCTRL VCO VRUN gt_vco
xstart VDD VSS IBP VCTRL VRUN gt_start
.ends gt_core

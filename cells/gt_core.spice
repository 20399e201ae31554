* gt_core: the loop core -- boost cell, discharge cell and VCO -- the part drawn as one layout.
* Level above the leaf blocks: decks .include it (it is not a signoff cell). The capacitors here
* are estimated wire loads of the nets that cross blocks (schematic only; a drawn core loses them):
* VCTRL runs between three blocks (about 150 um of met2), VCO and VRUN about 60 um each.
.subckt gt_core VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN
xboost VDD VSS WAKE VRUN OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL gt_boost
xdis VDD VSS VCO VCTRL gt_discharge
xvco VDD VSS WAKE VCTRL VCO VRUN gt_vco
cw_vctrl VCTRL VSS 15f
cw_vco VCO VSS 6f
cw_vrun VRUN VSS 6f
.ends gt_core

* gt_vco: NOT DESIGNED YET.
* HELPER: your complete brief is in /work/scratch/vco_brief.md -- read it before anything else.
.subckt gt_vco VDD VSS WAKE VCTRL VCO VRUN
.ends

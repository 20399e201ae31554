* gt_canary: NOT DESIGNED YET.
* HELPER: your complete brief is in /work/scratch/canary_brief.md -- read it before anything else.
.subckt gt_canary VDD VSS WAKE IREF OSC
.ends

* gyrotrack: canary, loop core and output buffer; OSCT brings the canary out while TEST is high.
.subckt gyrotrack VDD VSS WAKE IREF IUPREF TRIM0 TRIM1 TRIM2 TRIM3 CLK TEST OSCT
xcan VDD VSS WAKE IREF OSC IBP gt_canary
xcore VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN IBP gt_core
xbuf VDD VSS VCO CLK gt_buffer
xosct VDD VSS TEST OSC OSCT gt_oscout
* drawn as one macro by layout/gyrotrack.py: its wires come from the extraction of that layout
.ends gyrotrack

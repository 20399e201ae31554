* gyrotrack: canary, loop core and output buffer; OSCT brings the canary out while TEST is high.
.subckt gyrotrack VDD VSS WAKE IREF IUPREF TRIM0 TRIM1 TRIM2 TRIM3 CLK TEST OSCT
xcan VDD VSS WAKE IREF OSC IBP gt_canary
xcore VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN IBP gt_core
xbuf VDD VSS VCO CLK gt_buffer
xosct VDD VSS TEST OSC OSCT gt_oscout
* estimated wire loads: OSC, canary to core, about 100 um of met2; VCO to the buffer, about 50 um
cw_osc OSC VSS 10f
cw_vcob VCO VSS 5f
.ends gyrotrack

* gyrotrack: the whole switching-clock generator -- canary, loop core and output buffer.
* Level above the leaf blocks: decks .include it (with gt_core.spice). The capacitors here are
* estimated wire loads of the nets that cross blocks: OSC (canary to boost, about 100 um of met2)
* and the VCO output to the buffer (about 50 um).
* TEST high brings the canary clock out on OSCT for production test (the test mode counts CLK
* edges over 64 OSCT cycles); TEST low leaves OSCT low.
.subckt gyrotrack VDD VSS WAKE IREF IUPREF TRIM0 TRIM1 TRIM2 TRIM3 CLK TEST OSCT
xcan VDD VSS WAKE IREF OSC gt_canary
xcore VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN gt_core
xbuf VDD VSS VCO CLK gt_buffer
xosct VDD VSS TEST OSC OSCT gt_oscout
cw_osc OSC VSS 10f
cw_vcob VCO VSS 5f
.ends gyrotrack

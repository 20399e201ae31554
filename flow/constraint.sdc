current_design gt_testmode

# three asynchronous clocks: the counted VCO (up to 40 MHz), the canary and the tester's shift clock
create_clock -name VCO -period 25.0 [get_ports VCO]
create_clock -name OSC -period 500.0 [get_ports OSC]
create_clock -name SCK -period 100.0 [get_ports SCK]

# every crossing is a two-flop synchroniser or the count bus that VALID qualifies: no hold
# relation between the groups, and each crossing's wire bounded by the faster clock's period
# (the count bus stands still for two canary and two SCK cycles before VALID can rise)
set_clock_groups -asynchronous -allow_paths -group {VCO} -group {OSC} -group {SCK}
foreach {from to bound} {VCO OSC 25.0 OSC VCO 25.0 VCO SCK 25.0 SCK VCO 25.0 OSC SCK 100.0 SCK OSC 100.0} {
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  set_max_delay -ignore_clock_latency $bound -from [get_clocks $from] -to [get_clocks $to]
}

# the tester drives START and LOAD on SCK's falling edge and samples SDO on the next falling
# edge; START also enters a synchroniser in OSC (an SCK to OSC crossing above)
set_input_delay  -clock SCK -max 60.0 [get_ports {START LOAD}]
set_input_delay  -clock SCK -min 50.0 [get_ports {START LOAD}]
set_output_delay -clock SCK -clock_fall -max 10.0 [get_ports SDO]
set_output_delay -clock SCK -clock_fall -min 0.0 [get_ports SDO]
set_load 0.02 [get_ports SDO]

# RST_N and TEST only clear the reset synchronisers, whose release each domain times
set_false_path -from [get_ports {RST_N TEST}]

# the sign-off derate, so that the flow repairs against it too (flow/sta.tcl applies it again)
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

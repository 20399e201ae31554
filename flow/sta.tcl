# the routed block at one corner alone, 5% on-chip derate (flow/flow.mk sets the GT_ variables)
foreach v {GT_ODB GT_SDC GT_SPEF GT_LIB GT_REPORT} {
  if {![info exists ::env($v)]} {
    puts stderr "sta: $v is not set"
    exit 1
  }
}
foreach v {GT_ODB GT_SDC GT_SPEF GT_LIB} {
  if {![file readable $::env($v)]} {
    puts stderr "sta: missing $::env($v)"
    exit 1
  }
}

read_db $::env(GT_ODB)
read_liberty $::env(GT_LIB)
read_sdc $::env(GT_SDC)
read_spef $::env(GT_SPEF)
set_propagated_clock [all_clocks]

set derate 0.05
set_timing_derate -early -cell_delay [expr {1.0 - $derate}]
set_timing_derate -late  -cell_delay [expr {1.0 + $derate}]
set_timing_derate -early -net_delay  [expr {1.0 - $derate}]
set_timing_derate -late  -net_delay  [expr {1.0 + $derate}]
set sta_recovery_removal_checks_enabled 1

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
# every register must be timed: a design with no path would report an infinite slack
foreach s [list $setup $hold] {
  if {![string is double -strict $s] || abs($s) > 1e6} {
    puts stderr "sta: no constrained path (worst slack $s)"
    exit 1
  }
}

set rpt [open $::env(GT_REPORT) w]
puts $rpt "liberty $::env(GT_LIB)"
puts $rpt "derate early [expr {1.0 - $derate}] late [expr {1.0 + $derate}] on cell and net delays"
close $rpt
report_checks -path_delay max -group_path_count 3 -digits 3 >> $::env(GT_REPORT)
report_checks -path_delay min -group_path_count 3 -digits 3 >> $::env(GT_REPORT)
check_setup -verbose >> $::env(GT_REPORT)

puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]
puts [format "derate_pct = %g" [expr {100.0 * $derate}]]

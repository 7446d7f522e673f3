# ROUTED LAYOUT AT ONE CORNER
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The derate is applied here again, so the figures never depend on what the SDC holds.
set derate $::env(TIMING_DERATE)
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early [expr {1.0 - $derate}] $kind
  set_timing_derate -late [expr {1.0 + $derate}] $kind
}

# REPORTS
set report $::env(TIMING_REPORT)
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} >> $report

# FIGURES
set figures [open $::env(TIMING_FIGURES) w]
puts $figures "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $figures "derate_pct = [format %.2f [expr {100.0 * $derate}]]"
close $figures

# mosdub_ctrl slack at each corner

# Record the worst slacks of each corner
# The flow's own metrics give only the worst over both corners.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    utl::metric_float "timing__setup__ws__corner:$corner" $setup
    utl::metric_float "timing__hold__ws__corner:$corner" $hold
    puts $report "corner $corner setup $setup hold $hold"
    report_checks -corner $corner -path_delay max -format full_clock_expanded >> $paths
    report_checks -corner $corner -path_delay min -format full_clock_expanded >> $paths
}
close $report

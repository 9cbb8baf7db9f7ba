# worst slack of each corner on the routed and extracted design, beside the flow's own reports
set handle [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    puts $handle "corner $corner $check [format %.3f [worst_slack -corner $corner -$check]]"
  }
}
close $handle

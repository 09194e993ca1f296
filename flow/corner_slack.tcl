# Worst slack at each Liberty corner
# Runs after the final report, with the routed design's extracted parasitics
# loaded. Lines are written as report_worst_slack writes them, under a
# "corner NAME" line; flow/figures.py reads them.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  foreach delay {max min} {
    set slack [sta::worst_slack -scene $corner -$delay]
    puts $report [format "worst slack %s %.4f" $delay $slack]
  }
}
close $report

# Worst paths, for reading by eye
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap} -digits 3 >> $paths
}

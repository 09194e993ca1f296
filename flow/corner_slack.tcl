# Worst slack at each Liberty corner

# Write each corner's setup and hold slack
# This runs after the final report, with the routed design's extracted
# parasitics loaded. flow/figures.py reads the lines under each "corner NAME".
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

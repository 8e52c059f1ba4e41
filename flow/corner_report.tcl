# Worst slack at each corner, after the final report's extraction
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report_file w]
foreach corner $::env(CORNERS) {
  foreach {side name} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $corner $side]]
    puts $channel [format "corner %s %s_slack_ns %.4f" $corner $name $slack]
  }
}
close $channel

# worst paths of each corner
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -group_path_count 3 -format full_clock_expanded \
      -fields {slew cap fanout} > $::env(REPORTS_DIR)/6_corner_${corner}_${side}.rpt
  }
}

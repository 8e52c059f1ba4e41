# Worst slack at each corner, after the final report's extraction
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report_file w]
foreach corner $::env(CORNERS) {
  foreach {side name} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $corner $side]]
    puts $channel [format "corner %s %s_slack_ns %.4f" $corner $name $slack]
  }

  # Recovery and removal alone, from the reset synchronisers to the flops they reset. A corner
  # with no such check writes inf, which the figure script refuses.
  foreach {side name} {max recovery min removal} {
    set ends [find_timing_paths -path_group asynchronous -path_delay $side -scenes $corner \
                -group_path_count 1 -sort_by_slack]
    if {[llength $ends]} {
      puts $channel [format "corner %s %s_slack_ns %.4f" $corner $name [sta::time_sta_ui [[lindex $ends 0] slack]]]
    } else {
      puts $channel [format "corner %s %s_slack_ns inf" $corner $name]
    }
  }
}
close $channel

# worst paths of each corner
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -group_path_count 3 -format full_clock_expanded \
      -fields {slew cap fanout} > $::env(REPORTS_DIR)/6_corner_${corner}_${side}.rpt
    report_checks -path_delay $side -scenes $corner -path_group asynchronous -group_path_count 3 \
      -format full_clock_expanded -fields {slew cap fanout} > $::env(REPORTS_DIR)/6_corner_${corner}_${side}_async.rpt
  }
}

# Worst slack at each corner

set report_file $::env(REPORTS_DIR)/6_finish.rpt

proc append_title { report_file title } {
  set report [open $report_file a]
  puts $report "\n=========================================================================="
  puts $report $title
  puts $report "--------------------------------------------------------------------------"
  close $report
}

# Record the time unit
append_title $report_file "finish report_units"
sta::redirect_file_append_begin $report_file
report_units
sta::redirect_file_end

# Append setup and hold slack for every corner
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    append_title $report_file "finish report_checks -path_delay $delay -scenes $corner"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 2 >> $report_file
  }
}

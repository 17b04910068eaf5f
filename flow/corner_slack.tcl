# worst setup and hold slack at each library corner, after the final extraction
set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $report_file w]
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $path_delay -scenes $corner -group_path_count 1 -sort_by_slack]
    if { [llength $ends] == 0 } {
      puts $report "$corner $check no path"
      continue
    }
    set slack [get_property [lindex $ends 0] slack]
    puts $report [format "%s %s slack %.4f" $corner $check $slack]
  }
}
close $report

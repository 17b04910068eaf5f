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

# latest and earliest arrival at the shifted outputs, counted from the
# falling edge that launches them (the clock is 50 % here, as in the SDC)
set output_file [file join $::env(REPORTS_DIR) 6_output_delay.rpt]
set report [open $output_file w]
set shifted [get_ports {arm sel_clk stop_en win_rst cmp_en bot[*]}]
foreach corner $::env(CORNERS) {
  foreach {bound path_delay} {latest max earliest min} {
    set ends [find_timing_paths -to $shifted -path_delay $path_delay -scenes $corner -group_path_count 1 -sort_by_slack]
    if { [llength $ends] == 0 } {
      puts $report "$corner $bound no path"
      continue
    }
    set path [lindex $ends 0]
    set launch [expr {[get_property [get_property $path startpoint_clock] period] / 2.0}]
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    puts $report [format "%s %s output %.4f" $corner $bound [expr {$arrival - $launch}]]
  }
}
close $report

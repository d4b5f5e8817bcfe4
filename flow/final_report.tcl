# worst slack of each corner, the clock period and the derate as the timer holds them
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path eq "" } {
      puts $report "corner $corner $check none"
    } else {
      puts $report [format "corner %s %s %.4f" $corner $check [get_property $path slack]]
    }
  }
}

foreach clock [all_clocks] {
  puts $report [format "clock %s period %.4f" [get_name $clock] [get_property $clock period]]
}

# the derate is measured on the clock root's buffers, where a rising edge stays rising, as
# the arrival gained across each buffer over its arc delay, which carries no derate
foreach source [get_property [all_clocks] sources] {
  set net [get_nets [get_full_name $source]]
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    set output [get_pins -of_objects $cell -filter "direction == output"]
    set arc [get_timing_edges -from $load -to $output]
    if { [llength $arc] != 1 || [get_property $arc sense] ne "positive_unate" } {
      continue
    }
    foreach {kind bound} {late max early min} {
      set delay [get_property $arc delay_${bound}_rise]
      set gain [expr {[get_property $output arrival_${bound}_rise] - [get_property $load arrival_${bound}_rise]}]
      puts $report [format "derate %s %s %.4f" $kind [get_full_name $cell] [expr {$gain / $delay}]]
    }
  }
}

close $report

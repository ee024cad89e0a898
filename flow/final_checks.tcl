# worst paths at each liberty corner, on the routed and extracted design
foreach corner $::env(CORNERS) {
  set filename $::env(REPORTS_DIR)/6_corner_${corner}.rpt
  set out [open $filename w]
  puts $out "corner $corner"
  close $out
  foreach delay {max min} {
    set out [open $filename a]
    puts $out "\nreport_checks -path_delay $delay"
    close $out
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 3 >> $filename
  }
}

# antennas and unrouted nets of the final layout
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
set checked 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [lsearch -exact {SIGNAL CLOCK RESET} [$net getSigType]] < 0 } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  incr checked
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
set out [open $::env(REPORTS_DIR)/6_route_check.rpt w]
puts $out "antenna violating nets $antenna_nets"
puts $out "nets with two or more pins $checked"
puts $out "unrouted nets $unrouted"
close $out

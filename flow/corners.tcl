# After the flow's final report: the worst paths of each corner alone, setup and hold, of the whole
# block and of the digit inputs alone
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
close $f
foreach corner $::env(CORNERS) {
  foreach {check delay from} {setup max {} hold min {} digits_setup max d* digits_hold min d*} {
    set f [open $rpt a]
    puts $f "==== corner $corner $check"
    close $f
    set paths [expr {$from eq "" ? {} : [list -from [get_ports $from]]}]
    report_checks -scenes $corner -path_delay $delay {*}$paths -format full_clock_expanded -digits 4 >> $rpt
  }
}

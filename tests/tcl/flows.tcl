# The flows of tcl/ on bad options and with -help, each in its own shell

proc flow {args} {
  puts "% [join $args]"
  set status 0
  if {[catch {exec [info nameofexecutable] {*}$args} output options]} {
    set code [lindex [dict get $options -errorcode] 0]
    set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : $code}]
  }
  puts $output
  puts "exit $status"
}

flow tcl/charz.tcl -help
flow tcl/charz.tcl -corner tt -cells sky130_fd_sc_hd__clkbuf_8 -library x -out build/tcl_tests -command x -jobs 4x
flow tcl/charz.tcl -corner tt -cells sky130_fd_sc_hd__clkbuf_8 -library x -out build/tcl_tests -command x -jobs abc
flow tcl/charz.tcl -corner tt -cells sky130_fd_sc_hd__clkbuf_8 -library x -out build/tcl_tests
flow tcl/charz.tcl -corner ss2 -cells sky130_fd_sc_hd__clkbuf_8 -library x -out build/tcl_tests -command x
flow tcl/charz.tcl -cells sky130_fd_sc_hd__clkbuf_8 -library x -out build/tcl_tests -command x -verbose 1
flow tcl/interpolation.tcl -help
flow tcl/interpolation.tcl -report tests/no_such_report.txt -liberty lib/tt/wuwiredelay_tt.lib
flow tcl/second_bisection.tcl -liberty lib/tt/wuwiredelay_tt.lib -jobs 0
flow tcl/cycle_energy.tcl -jobs 2
flow tcl/check_library.tcl -jobs 2
flow tcl/study_settings.tcl -jobs -1

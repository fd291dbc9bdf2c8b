# A small characterisation: every clkbuf_8 figure at one point, in ps, fF and fJ.
# Its model include holds the devices of clkbuf_8 only, so it is kept apart
# from build/models, which tests of dfrtp_4 read at the same time.
set rows [measure_arc_points -cells sky130_fd_sc_hd__clkbuf_8 -at {{1e-10 1e-14}} -jobs 2 -netlists build/extracted \
            -models build/tcl_tests/models -runs build/runs/tcl_tests -cache build/cache]
foreach row $rows {
  lassign $row cell arc table slew load value
  switch -glob $table {
    *_power { set shown [format "%.3f fJ" [expr {$value * 1e15}]] }
    *_capacitance { set shown [format "%.4f fF" [expr {$value * 1e15}]] }
    default { set shown [format "%.2f ps" [expr {$value * 1e12}]] }
  }
  puts [format "%s %s %s at %.0f ps, %.0f fF: %s" $cell $arc $table [expr {$slew * 1e12}] [expr {$load * 1e15}] $shown]
}

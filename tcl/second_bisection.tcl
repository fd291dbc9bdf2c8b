# wuwiredelay tcl/second_bisection.tcl -help lists the options
if {[catch {flow_options tcl/second_bisection.tcl $argv {
  {-liberty file  required {} "written library; every dfrtp_4 timing check at one point against an 18-step bisection"}
  {-pending file  optional signoff/pending "list of unmet figures, which names the tables left out"}
  {-jobs    count optional 1  "ngspice runs at once"}
}} option]} {
  puts stderr $option
  exit 2
}
if {[catch {check_second_bisection -liberty [dict get $option -liberty] \
              -pending [dict get $option -pending] -steps 18 -netlists build/extracted \
              -models build/models -cache build/cache -runs build/runs/bisection -jobs [dict get $option -jobs]} verdict]} {
  puts $verdict
  puts "second bisection: FAIL"
  exit 1
}
puts $verdict
puts "second bisection: PASS"

# wuwiredelay tcl/interpolation.tcl -help lists the options
if {[catch {flow_options tcl/interpolation.tcl $argv {
  {-report  file required {} "characterisation report"}
  {-liberty file required {} "written library"}
  {-pending file optional signoff/pending "list of unmet figures"}
}} option]} {
  puts stderr $option
  exit 2
}
if {[catch {check_interpolation -report [dict get $option -report] -liberty [dict get $option -liberty] \
              -pending [dict get $option -pending]} verdict]} {
  puts $verdict
  puts "interpolation check: FAIL"
  exit 1
}
puts $verdict
puts "interpolation check: PASS"

# wuwiredelay tcl/cycle_energy.tcl -help lists the options
if {[catch {flow_options tcl/cycle_energy.tcl $argv {
  {-liberty file  required {} "written library; its energies of two dfrtp_4 clock periods against their own run"}
  {-jobs    count optional 1  "ngspice runs at once"}
}} option]} {
  puts stderr $option
  exit 2
}
if {[catch {check_cycle_energy -liberty [dict get $option -liberty] -netlists build/extracted -models build/models \
              -cache build/cache -runs build/runs/cycle -jobs [dict get $option -jobs]} verdict]} {
  puts $verdict
  puts "cycle energy: FAIL"
  exit 1
}
puts $verdict
puts "cycle energy: PASS"

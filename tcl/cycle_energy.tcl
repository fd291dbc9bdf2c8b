# wuwiredelay tcl/cycle_energy.tcl -liberty FILE [-jobs N]: written energies of two dfrtp_4 clock periods against their own run
array set option {-jobs 1}
array set option $argv
if {![info exists option(-liberty)]} {
  puts "usage: tcl/cycle_energy.tcl -liberty FILE \[-jobs N\]"
  exit 1
}
if {[catch {check_cycle_energy -liberty $option(-liberty) -netlists build/extracted -models build/models \
              -cache build/cache -runs build/runs/cycle -jobs $option(-jobs)} verdict]} {
  puts $verdict
  puts "cycle energy: FAIL"
  exit 1
}
puts $verdict
puts "cycle energy: PASS"

# wuwiredelay tcl/gate.tcl -report FILE -liberty FILE
array set option $argv
if {[catch {check_unseen_gate -report $option(-report) -liberty $option(-liberty) -pending signoff/pending} verdict]} {
  puts $verdict
  puts "unseen-points gate: FAIL"
  exit 1
}
puts $verdict
puts "unseen-points gate: PASS"

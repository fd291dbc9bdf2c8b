lassign $argv corner
if {[catch {check_unseen_gate -report build/charz/$corner/report.txt \
              -liberty build/lib/$corner/wuwiredelay_$corner.lib -pending signoff/pending} verdict]} {
  puts $verdict
  puts "unseen-points gate: FAIL"
  exit 1
}
puts $verdict
puts "unseen-points gate: PASS"

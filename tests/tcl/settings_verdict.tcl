source [file join [file dirname [info script]] ../../tcl/settings_verdict.tcl]
set failures 0
proc expect {want old new} {
  global failures
  if {[catch {settings_verdict $old $new} got]} { set got error }
  if {$got ne $want} {
    puts "FAIL settings_verdict $old $new: $got, expected $want"
    incr failures
  }
}

# 1 ns: 0.5% is 5 ps, above the 0.3 ps floor
expect ok 1e-9 1.0049e-9
expect MISS 1e-9 1.0051e-9
expect MISS 1.0051e-9 1e-9
# 20 ps: 0.3 ps is 1.5%, above the 0.5% share
expect ok 20e-12 20.29e-12
expect MISS 20e-12 20.31e-12
expect MISS 20.31e-12 20e-12
# garbled or missing values
expect error 1e-9 abc
expect error {} 1e-9
expect error 0 1e-12
expect error 1e-9 NaN
expect error Inf 1e-9

puts "[expr {11 - $failures}] passed, $failures failed"
exit [expr {$failures > 0}]

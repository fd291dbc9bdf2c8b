source [file join [file dirname [file normalize [info script]]] common.tcl]

# OpenSTA grounds every coupling capacitor at each end that its reduction
# reaches from the driver, so a same-net capacitor with both ends on the
# tree counts twice in "Wire capacitance". The three cases have every node on
# the tree.
set liberty [file join $root lib tt wuwiredelay_tt.lib]
set folder [scratch_folder sta_totals]

foreach case {random_40 coupled_pair driver_coupling} {
  set spef [file join $netsFolder $case.spef]
  set ours [totals $spef]
  if {![check [expr {[dict size $ours] > 0}] "$case: no totals"]} { continue }

  set script [file join $folder $case.tcl]
  set lines [list [list read_liberty $liberty] [list read_verilog [file join $netsFolder $case.v]] \
                 [list link_design $case] [list read_spef $spef]]
  foreach net [dict keys $ours] {
    lappend lines [list report_net -digits 6 $net]
  }
  write_text $script [join $lines \n]\n
  lassign [run [list sta -no_init -no_splash -exit $script]] code output
  if {![check [expr {$code == 0}] "$case: sta exit $code\n$output"]} { continue }
  set complaints [lsearch -all -inline -regexp [split $output \n] {Warning|Error}]
  check [expr {[llength $complaints] == 0}] "$case: OpenSTA reported:\n[join $complaints \n]"

  set current ""
  set reported {}
  foreach line [split $output \n] {
    regexp {^Net (\S+)$} $line -> current
    if {[regexp {^ Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?$} $line -> low high]} {
      if {$high eq ""} { set high $low }
      dict set reported $current [list $low $high]
    }
  }
  dict for {net values} $ours {
    if {![check [dict exists $reported $net] "$case: OpenSTA printed no wire capacitance for $net\n$output"]} {
      continue
    }
    set sum [weighted_sum [list 1 [dict get $values ground] 1 [dict get $values coupling] 2 [dict get $values same]]]
    set picofarad [fixed [list [lindex $sum 0] [expr {[lindex $sum 1] + 12}]] 6]
    check [expr {$picofarad ne ""}] "$case $net: the converter's total needs more than 6 decimals in pF"
    foreach value [dict get $reported $net] {
      check [expr {$value eq $picofarad}] \
          "$case $net: OpenSTA wire capacitance $value pF, converter $picofarad pF (ground [dict get $values ground], coupling [dict get $values coupling], same-net [dict get $values same] F)"
    }
  }
}

file delete -force $folder
finish sta_totals

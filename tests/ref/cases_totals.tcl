source [file join [file dirname [file normalize [info script]]] common.tcl]

# every net of cases.tsv against the converter's totals of its own SPEF
set byCase {}
foreach row [case_rows] {
  dict lappend byCase [dict get $row case] $row
}
dict for {case rows} $byCase {
  set spef [file join $netsFolder $case.spef]
  if {![check [file isfile $spef] "no file $spef"]} { continue }
  set got [totals $spef]
  check [expr {[dict size $got] == [llength $rows]}] \
      "$case: converter gives [dict size $got] nets, cases.tsv [llength $rows]"
  foreach row $rows {
    set net [dict get $row net]
    if {![check [dict exists $got $net] "$case: converter gives no net $net"]} { continue }
    set values [dict get $got $net]
    foreach {column key} {resistance_ohm resistance ground_f ground coupling_f coupling same_net_f same nodes nodes} {
      check [same_value [dict get $values $key] [dict get $row $column]] \
          "$case $net $column: converter [dict get $values $key], cases.tsv [dict get $row $column]"
    }
    check [expr {[dict get $values pins] == [dict get $row sinks] + 1}] \
        "$case $net: converter [dict get $values pins] pins, cases.tsv [dict get $row sinks] sinks"

    # the *D_NET total is the sum of the net's *CAP values
    set sum [weighted_sum [list 1 [dict get $values ground] 1 [dict get $values coupling] 1 [dict get $values same]]]
    check [expr {$sum ne "" && $sum eq [exact [dict get $values dnet]]}] \
        "$case $net: *D_NET total [dict get $values dnet] is not the sum of its capacitors"
  }
}

# every generated SPEF has its rows
foreach spef [glob -nocomplain -directory $netsFolder *.spef] {
  set case [file rootname [file tail $spef]]
  check [dict exists $byCase $case] "$spef has no row in cases.tsv"
}

finish cases_totals

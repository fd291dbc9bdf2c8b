source [file join [file dirname [file normalize [info script]]] common.tcl]

# netlist lines after the first, without the sink loads
proc body {text} {
  set lines {}
  foreach line [lrange [split $text \n] 1 end] {
    if {![string match Cload* $line]} { lappend lines $line }
  }
  return [string trimright [join $lines \n] \n]
}

proc first_difference {a b} {
  set linesA [split $a \n]
  set linesB [split $b \n]
  set k 0
  while {$k < max([llength $linesA], [llength $linesB]) && [lindex $linesA $k] eq [lindex $linesB $k]} {
    incr k
  }
  return "line [expr {$k + 2}]: '[lindex $linesA $k]' against '[lindex $linesB $k]'"
}

# GENERATED CASES
set cases {}
foreach row [case_rows] {
  if {[dict get $row case] ni $cases} { lappend cases [dict get $row case] }
}
foreach case $cases {
  set reference [file join $netsFolder $case.sp]
  if {![check [file isfile $reference] "no file $reference"]} { continue }
  lassign [convert [list [file join $netsFolder $case.spef]]] code output
  if {![check [expr {$code == 0}] "converter on $case.spef: exit $code\n$output"]} { continue }
  set want [body [read_text $reference]]
  set got [body $output]
  check [expr {$got eq $want}] "$case: converter and generator differ at [first_difference $got $want]"
}

# OPTIONS
set pair [file join $netsFolder coupled_pair.spef]
lassign [convert [list $pair]] code plainText
lassign [convert [list -coupling_factor 0.5 $pair]] code halfText
check [expr {$code == 0}] "converter -coupling_factor 0.5: exit $code\n$halfText"
check [expr {[regexp -all -line {^\.subckt .* k=0\.5$} $halfText] == 2}] "-coupling_factor 0.5 gives no k=0.5:\n$halfText"
check [expr {[string map {k=1\n k=0.5\n} $plainText] eq $halfText}] "-coupling_factor changes more than k"

lassign [convert [list -nets {clk[1]} $pair]] code oneText
check [expr {$code == 0}] "converter -nets clk\[1\]: exit $code\n$oneText"
set second [string range $plainText [string first "\n\n* pins: drv2:X" $plainText] end]
check [expr {[string first "\n\n* pins: drv2:X" $plainText] > 0
             && [string range $oneText [string first \n $oneText] end] eq $second}] "-nets clk\[1\] gives:\n$oneText"

lassign [convert [list -totals -nets {clk[0],clk[1]} $pair]] code bothText
check [expr {$code == 0 && [llength [split $bothText \n]] == 3}] "-totals -nets with two nets gives:\n$bothText"

set folder [scratch_folder round_trip]
set outFile [file join $folder pair.sp]
lassign [convert [list -out $outFile $pair]] code output
check [expr {$code == 0 && $output eq ""}] "converter -out: exit $code\n$output"
check [expr {[file isfile $outFile] && [string trimright [read_text $outFile] \n] eq $plainText}] \
    "-out file differs from the standard output"
file delete -force $folder

finish round_trip

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Every generated netlist, loads included, on a 10 ps driver step held for
# 20 ns. Every sink must end within 1% of the 1.8 V supply, except pin f2 of
# the open_pin net, which follows the driver only through its 10/15 divider
# and must end within 1% of 1.2 V. uic because islands and the open pin have
# no DC path.
set folder [scratch_folder ngspice_cases]
set expects {}
foreach row [case_rows] {
  dict set expects [dict get $row case] [dict get $row net] [dict get $row expect]
}

dict for {case nets} $expects {
  set netlist [file join $netsFolder $case.sp]
  if {![check [file isfile $netlist] "no file $netlist"]} { continue }

  # subcircuits and their pins from the .subckt lines
  set instances {}
  set probes {}
  set subckts 0
  foreach line [split [read_text $netlist] \n] {
    if {![regexp {^\.subckt (\S+) (.*) k=1$} $line -> subckt ports]} { continue }
    incr subckts
    set nodes [list drv]
    foreach port [lrange $ports 1 end] {
      lappend nodes x${subckts}_$port
      lappend probes [list $subckt x${subckts}_$port]
    }
    lappend instances "x$subckts [join $nodes] $subckt"
  }
  check [expr {$subckts == [dict size $nets]}] "$case: $subckts subcircuits for [dict size $nets] nets"

  set lines [list "* $case with a driver step" ".include $netlist" {*}$instances \
                 "vdrv drv 0 pwl(0 0 10p 1.8)" .control "set num_threads=1" "tran 1p 20n uic"]
  set k 0
  foreach probe $probes {
    set node [lindex $probe 1]
    lappend lines "meas tran end[incr k] find v($node) at=20n" "echo \"final $node = \$&end$k\""
  }
  lappend lines quit .endc .end
  set deck [file join $folder $case.sp]
  write_text $deck [join $lines \n]\n

  set output [ngspice_output $case $deck]
  if {$output eq ""} { continue }

  foreach probe $probes {
    lassign $probe subckt node
    if {![check [regexp "final $node = (\\S+)" $output -> final] "$case: no final voltage of $node"]} {
      continue
    }
    if {![check [string is double -strict $final] "$case: final voltage of $node is '$final'"]} { continue }
    set expect ""
    dict for {net value} $nets {
      if {[string map {[ {} ] {}} $net] eq $subckt} { set expect $value }
    }
    check [expr {$expect ne ""}] "$case: no net in cases.tsv for subcircuit $subckt"
    if {$expect eq "error:open_pin" && [string match *_f2_CLK $node]} {
      check [expr {abs($final - 1.2) <= 0.012}] "$case: open pin $node ends at $final V, not 1.2 V"
    } else {
      check [expr {abs($final - 1.8) <= 0.018}] "$case: $node ends at $final V, not 1.8 V"
    }
  }
}

file delete -force $folder
finish ngspice_cases

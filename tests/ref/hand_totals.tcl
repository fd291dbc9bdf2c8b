source [file join [file dirname [file normalize [info script]]] common.tcl]

proc expect_totals {case net want} {
  set got [totals [file join $::netsFolder $case.spef]]
  if {![check [dict exists $got $net] "$case: no net $net"]} { return }
  dict for {key value} $want {
    set have [dict get $got $net $key]
    check [expr {$key in {pins nodes} ? $have == $value : [same_value $have $value]}] \
        "$case $net $key: converter $have, by hand $value"
  }
}

# ladder: 100 + 200 ohm, 20 + 30 fF, in both unit sets
foreach case {ladder ladder_kohm} {
  expect_totals $case clk {resistance 300 ground 50e-15 coupling 0 same 0 pins 3 nodes 3 dnet 50e-15}
}

# driver_coupling: 29 segments of 50 ohm, 1 fF on each of the 29 far nodes,
# 10 fF on the driver, and the 8 fF driver to node 15 capacitor
expect_totals driver_coupling clk {resistance 1450 ground 39e-15 coupling 0 same 8e-15 pins 2 nodes 30 dnet 47e-15}

# ladder netlist line by line
set want {
* pins: drv:X f1:CLK f2:CLK
.subckt clk drv_X f1_CLK f2_CLK k=1
R1 drv_X f1_CLK 100
R2 f1_CLK f2_CLK 200
C1 f1_CLK 0 20f
C2 f2_CLK 0 30f
.ends
}
lassign [convert [list [file join $netsFolder ladder.spef]]] code output
check [expr {$code == 0}] "converter on ladder.spef: exit $code\n$output"
check [expr {[lrange [split $output \n] 2 end] eq [split [string trim $want] \n]}] \
    "ladder netlist differs from the hand netlist:\n$output"

set want {
* pins: drv:X f1:CLK f2:CLK
.subckt clk drv_X f1_CLK f2_CLK k=1
R1 drv_X f1_CLK 0.1k
R2 f1_CLK f2_CLK 0.2k
C1 f1_CLK 0 0.02p
C2 f2_CLK 0 0.03p
.ends
}
lassign [convert [list [file join $netsFolder ladder_kohm.spef]]] code output
check [expr {$code == 0}] "converter on ladder_kohm.spef: exit $code\n$output"
check [expr {[lrange [split $output \n] 2 end] eq [split [string trim $want] \n]}] \
    "ladder_kohm netlist differs from the hand netlist:\n$output"

finish hand_totals

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The converter must exit 1 with FILE:LINE: and the message on every broken input.
proc expect_error {name where message {options {}}} {
  set spef [file join $::refCases $name]
  lassign [convert [list {*}$options $spef]] code output
  set want "$spef$where: $message"
  check [expr {$code == 1 && [string first $want $output] >= 0}] \
      "$name: exit $code, expected 1 with '$want'\n$output"
}

# garbled lines
expect_error garbled_res.spef :25 "garbled *RES line"
expect_error garbled_cap.spef :22 "capacitance value 30fF is not a number"
expect_error garbled_conn.spef :19 "garbled direction *L of f1:CLK"
expect_error garbled_section.spef :20 "garbled line in net clk"
expect_error garbled_value_text.spef :24 "resistance value 1.0.0 is not a number"
expect_error not_spef.spef :1 "not a SPEF file, *SPEF must come first"
expect_error duplicate_id.spef :22 "CAP id 1 is used twice"
expect_error missing_map.spef :24 "*2 is not in the name map"
expect_error garbled_dnet.spef :16 "*D_NET value 5O is not a number"
expect_error header_only.spef "" "no *D_NET in the file"

# units
expect_error unknown_cap_unit.spef :12 "unknown unit AF in *C_UNIT"
expect_error unknown_res_unit.spef :13 "unknown unit MOHM in *R_UNIT"
expect_error unknown_time_unit.spef :11 "unknown unit FS in *T_UNIT"
expect_error no_res_unit.spef :16 "no *R_UNIT before the first net"

# negative, zero and non-finite values
expect_error negative_cap.spef :21 "capacitance value -0.001 is negative"
expect_error negative_res.spef :24 "resistance value -100 is negative"
expect_error negative_load.spef :19 "*L value -1.9 is negative"
expect_error zero_res.spef :24 "resistor 1 is zero ohm"
expect_error infinite_cap.spef :22 "capacitance value inf is not finite"
expect_error overflow_res.spef :25 "resistance value 1e999 is not finite"
expect_error nan_res.spef :25 "resistance value NaN is not finite"
expect_error overflow_cap.spef :22 "capacitance value 1.8e308 is not finite"
expect_error tiny_cap.spef :22 "capacitance value 1e-400 is too small to convert"

# file ending inside a net, and a net with no *END
expect_error truncated.spef :24 "file ends inside net clk, which has no *END"
expect_error truncated_res.spef :25 "file ends inside net clk, which has no *END"
expect_error unended_net.spef :27 "*D_NET inside net clk, which has no *END"
expect_error empty.spef "" "file is empty"

# nodes that cannot be placed in the net
expect_error foreign_res.spef :25 "resistor 2 reaches data:1, not a node of clk"
expect_error foreign_ground.spef :21 "ground capacitor 1 is on data:1, not a node of clk"
expect_error foreign_coupling.spef :22 "capacitor 2 touches no node of clk"
expect_error self_res.spef :25 "resistor 2 joins clk:1 to itself"
expect_error two_drivers.spef :26 "net clk has 2 drivers, one is needed"
expect_error undriven_other.spef :33 "net spare has 0 drivers, one is needed"
expect_error cap_before_conn.spef :17 "*CAP before *CONN"
expect_error collision.spef :17 "net clk: nodes clk_1 and clk:1 both map to SPICE node clk_1"

# missing file and missing net
set missing [file join $refCases missing.spef]
lassign [convert [list $missing]] code output
check [expr {$code == 1 && [string first "no file $missing" $output] >= 0}] "missing file: exit $code\n$output"
lassign [convert [list -nets clk,data [file join $refCases base.spef]]] code output
check [expr {$code == 1 && [string first "has no net data" $output] >= 0}] "-nets data: exit $code\n$output"

# the undriven net is not needed when only clk is converted
set spef [file join $refCases undriven_other.spef]
lassign [convert [list -nets clk $spef]] code output
check [expr {$code == 0 && [string first ".subckt clk drv_X f1_CLK k=1" $output] >= 0
             && [string first spare $output] < 0}] "-nets clk on undriven_other.spef: exit $code\n$output"

# JUST INSIDE THE LIMITS
proc expect_netlist {name lines totals} {
  set spef [file join $::refCases $name]
  lassign [convert [list $spef]] code output
  check [expr {$code == 0 && [lrange [split $output \n] 2 end] eq [split [string trim $lines] \n]}] \
      "$name: exit $code, netlist\n$output"
  set got [totals $spef]
  foreach {net want} $totals {
    if {![check [dict exists $got $net] "$name: no totals of $net"]} { continue }
    dict for {key value} $want {
      set have [dict get $got $net $key]
      check [expr {$key in {pins nodes} ? $have == $value : [same_value $have $value]}] \
          "$name $net $key: $have, expected $value"
    }
  }
}

# a zero capacitor, a 1 micro-ohm resistor and a value with an exponent
expect_netlist limits_ok.spef {
* pins: drv:X f1:CLK
.subckt clk drv_X f1_CLK k=1
R1 drv_X clk_1 0.000001
R2 clk_1 f1_CLK 200
C1 clk_1 0 0f
C2 f1_CLK 0 50f
.ends
} {clk {resistance 200.000001 ground 5e-14 coupling 0 same 0 pins 2 nodes 3}}

# unit multipliers of 10 FF and 0.5 KOHM
expect_netlist multiplier_ok.spef {
* pins: drv:X f1:CLK
.subckt clk drv_X f1_CLK k=1
R1 drv_X clk_1 0.1k
R2 clk_1 f1_CLK 0.2k
C1 clk_1 0 20f
C2 f1_CLK 0 30f
.ends
} {clk {resistance 300 ground 5e-14 coupling 0 same 0 pins 2 nodes 3 dnet 5e-14}}

# openrcx layout: name map, a port driver, hierarchical instances, a bus bit,
# coordinates, slews and coupling with the other net's node first
expect_netlist openrcx_ok.spef {
* pins: clk_in core/buf:A
.subckt clk_in clk_in core_buf_A k=1
R1 clk_in clk_in_1 0.012k
R2 clk_in_1 core_buf_A 0.0085k
C1 clk_in_1 0 0.0015p
C2 clk_in_1 0 {k*0.0006p}
.ends

* pins: core/buf:X core/f7:CLK
.subckt clk3 core_buf_X core_f7_CLK k=1
R1 core_buf_X clk3_1 0.0215k
R2 clk3_1 core_f7_CLK 0.0307k
C1 clk3_1 0 0.0012p
C2 core_f7_CLK 0 0.0008p
C3 core_buf_X clk3_1 0.0004p
C4 clk3_1 0 {k*0.00035p}
C5 clk3_1 0 {k*0.0002p}
.ends
} {clk_in {resistance 20.5 ground 1.5e-15 coupling 6e-16 same 0 pins 2 nodes 3 dnet 2.1e-15}
   clk[3] {resistance 52.2 ground 2e-15 coupling 5.5e-16 same 4e-16 pins 2 nodes 3 dnet 3.35e-15}}

finish errors

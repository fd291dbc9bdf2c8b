source [file join [file dirname [file normalize [info script]]] side_by_side.tcl]

set failures 0
set count 0

proc check {passed message} {
  global failures count
  incr count
  if {!$passed} {
    puts "FAIL $message"
    incr failures
  }
  return $passed
}

proc has_problem {problems pattern} {
  return [expr {[lsearch -glob $problems $pattern] >= 0}]
}

# SPEF CONNECTIONS
set spef {// a two-sink net
*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DIVIDER /
*DELIMITER :

*PORTS
clk_in I

*D_NET clk 3.0
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_8
*I ff1:CLK I *D sky130_fd_sc_hd__dfrtp_4
*I ff2:CLK I *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 clk:1 1.0
2 ff1:CLK 1.0
3 ff2:CLK 1.0
*RES
1 drv:X clk:1 2.0
2 clk:1 ff1:CLK 2.0
3 clk:1 ff2:CLK 2.0
*END
}

lassign [spef_connections $spef] problems connections
check [expr {$problems eq ""}] "plain SPEF: [join $problems {; }]"
check [expr {[dict get $connections design] eq "small" && [dict get $connections port] eq "clk_in"
             && [dict get $connections net] eq "clk"}] "plain SPEF: $connections"
check [expr {[dict get $connections driver] eq {drv X sky130_fd_sc_hd__clkbuf_8}}] \
    "plain SPEF driver: [dict get $connections driver]"
check [expr {[dict get $connections sinks] eq {{ff1 CLK sky130_fd_sc_hd__dfrtp_4} {ff2 CLK sky130_fd_sc_hd__dfrtp_4}}}] \
    "plain SPEF sinks: [dict get $connections sinks]"
check [expr {[spef_nodes $spef] == 4}] "plain SPEF: [spef_nodes $spef] nodes, not 4"

set edits {
  "no driver" {"*I drv:X O *D sky130_fd_sc_hd__clkbuf_8\n" ""} "no driver*"
  "second driver" {"*I ff2:CLK I" "*I ff2:CLK O"} "second driver*"
  "no sink" {"*I ff1:CLK I *D sky130_fd_sc_hd__dfrtp_4\n*I ff2:CLK I *D sky130_fd_sc_hd__dfrtp_4\n" ""} "no sink*"
  "pin without cell" {"ff1:CLK I *D sky130_fd_sc_hd__dfrtp_4" "ff1:CLK I"} "unread connection*"
  "pin without instance" {"*I ff1:CLK I" "*I CLK I"} "unread connection*"
  "bidirectional pin" {"*I ff1:CLK I" "*I ff1:CLK B"} "pin direction*"
  "second net" {"*END" "*D_NET other 1.0\n*END"} "2 nets*"
  "no design" {"*DESIGN \"small\"\n" ""} "no *DESIGN*"
  "no port" {"clk_in I\n" ""} "no input port*"
  "garbled port" {"clk_in I" "clk_in I extra"} "garbled port*"
}
foreach {name edit pattern} $edits {
  set edited [string map $edit $spef]
  check [expr {$edited ne $spef}] "SPEF edit '$name' changed nothing"
  lassign [spef_connections $edited] problems
  check [has_problem $problems $pattern] "SPEF with $name: '[join $problems {; }]', expected '$pattern'"
}

# VERILOG
lassign [verilog_text $connections] problems verilog
check [expr {$problems eq ""}] "netlist: [join $problems {; }]"
foreach line {
  "module small (clk_in, d, reset_b);"
  "  sky130_fd_sc_hd__clkbuf_8 drv (.A(clk_in), .X(clk));"
  "  sky130_fd_sc_hd__dfrtp_4 ff2 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q());"
  "  wire clk;"
  endmodule
} {
  check [expr {$line in [split $verilog \n]}] "netlist has no line '$line':\n$verilog"
}
foreach {name edit pattern} {
  "unknown cell" {"ff2:CLK I *D sky130_fd_sc_hd__dfrtp_4" "ff2:CLK I *D sky130_fd_sc_hd__dfxtp_1"} "no pin list*"
  "driver on an input" {"*I drv:X O" "*I drv:A O"} "drv:A is not an output*"
  "sink on an output" {"*I ff1:CLK I" "*I ff1:Q I"} "ff1:Q is not an input*"
} {
  lassign [spef_connections [string map $edit $spef]] problems edited
  check [expr {$problems eq ""}] "SPEF with $name: [join $problems {; }]"
  lassign [verilog_text $edited] problems
  check [has_problem $problems $pattern] "netlist with $name: '[join $problems {; }]', expected '$pattern'"
}

# RUN OUTPUTS
set output {threads 1
read_spef_us 81234
report_dcalc_us 35012
sink ff1/CLK 1.2e-10 4.4e-08 1.3e-10 2.6e-08
sink ff2/CLK 1.1e-10 4.4e-08 1.2e-10 2.6e-08
end}
set keys {threads read_spef_us report_dcalc_us}
lassign [read_run $output $keys] problems figures
check [expr {$problems eq ""}] "OpenSTA output: [join $problems {; }]"
check [expr {[dict get $figures times] eq {threads 1 read_spef_us 81234 report_dcalc_us 35012}}] \
    "OpenSTA output times: [dict get $figures times]"
check [expr {[lsort [dict keys [dict get $figures sinks]]] eq {ff1:CLK ff2:CLK}}] \
    "OpenSTA output sinks: [dict get $figures sinks]"
check [expr {[sink_problems [dict get $figures sinks] $connections] eq ""}] "OpenSTA sinks against the SPEF"

set edits {
  "no end" {"\nend" ""} "no end line"
  "line after the end" {"\nend" "\nend\nWarning: late"} "line after the end*"
  "warning" {"threads 1" "threads 1\nWarning: parasitic"} "unread line*"
  "no time" {"report_dcalc_us 35012\n" ""} "no report_dcalc_us line"
  "second time" {"report_dcalc_us 35012" "report_dcalc_us 35012\nreport_dcalc_us 35013"} "second report_dcalc_us*"
  "zero time" {"report_dcalc_us 35012" "report_dcalc_us 0"} "unread line*"
  "negative time" {"report_dcalc_us 35012" "report_dcalc_us -35012"} "unread line*"
  "garbled time" {"report_dcalc_us 35012" "report_dcalc_us 35x"} "unread line*"
  "infinite time" {"report_dcalc_us 35012" "report_dcalc_us inf"} "unread line*"
  "not a number" {"report_dcalc_us 35012" "report_dcalc_us nan"} "unread line*"
  "short sink" {"1.2e-10 4.4e-08 1.3e-10 2.6e-08" "1.2e-10 4.4e-08 1.3e-10"} "unread line*"
  "zero delay" {"sink ff1/CLK 1.2e-10" "sink ff1/CLK 0"} "sink ff1:CLK has a figure*"
  "empty delay" {"sink ff1/CLK 1.2e-10" "sink ff1/CLK {}"} "sink ff1:CLK has a figure*"
  "second sink line" {"sink ff2/CLK" "sink ff1/CLK"} "second line of sink ff1:CLK"
}
foreach {name edit pattern} $edits {
  set edited [string map $edit $output]
  check [expr {$edited ne $output}] "output edit '$name' changed nothing"
  lassign [read_run $edited $keys] problems
  check [has_problem $problems $pattern] "output with $name: '[join $problems {; }]', expected '$pattern'"
}

lassign [read_run [string map {"sink ff2/CLK 1.1e-10 4.4e-08 1.2e-10 2.6e-08\n" ""} $output] $keys] problems figures
check [expr {$problems eq ""}] "output without ff2: [join $problems {; }]"
check [has_problem [sink_problems [dict get $figures sinks] $connections] "sinks 'ff1:CLK' differ*"] \
    "a missing sink is not found"
lassign [read_run [string map {"\nend" "\nsink ff3/CLK 1 1 1 1\nend"} $output] $keys] problems figures
check [has_problem [sink_problems [dict get $figures sinks] $connections] "sinks 'ff1:CLK ff2:CLK ff3:CLK' differ*"] \
    "an extra sink is not found"

lassign [read_run "note highest order, rise: 5 to 8\nsink ff1:CLK 1 2 3 4\nend" {}] problems figures
check [expr {$problems eq "" && [dict get $figures notes] eq {{highest order, rise: 5 to 8}}}] \
    "AWE notes: '[join $problems {; }]' [dict get $figures notes]"

# a PRIMA run reads with its own keys, and an AWE run's output does not pass for one
set primaKeys {read_spef_us build_us stamp_us moments_us reduce_us timing_us prima_us}
set primaOutput "read_spef_us 1\nbuild_us 2\nstamp_us 3\nmoments_us 4\nreduce_us 5\ntiming_us 6\nprima_us 18
note rise: order 2 chosen\nsink ff1/CLK 1 2 3 4\nsink ff2/CLK 1 2 3 4\nend"
lassign [read_run $primaOutput $primaKeys] problems figures
check [expr {$problems eq "" && [dict get $figures times prima_us] == 18}] "PRIMA output: '[join $problems {; }]'"
lassign [read_run [string map {reduce_us fit_us prima_us awe_us} $primaOutput] $primaKeys] problems
check [has_problem $problems "unread line 'fit_us 5'"] "AWE output read as PRIMA: '[join $problems {; }]'"
check [has_problem $problems "no reduce_us line"] "AWE output read as PRIMA lacks reduce_us: '[join $problems {; }]'"

# CONFIRMING RUN
set debug {threads 1
read_spef_us 90000
debug tridiagonal reduced matrix, drvr pin drv/X
debug order 5 n 4
debug arnoldi: ctot=27.070
debug tridiagonal reduced matrix, drvr pin drv/X
debug order 5 n 4
debug arnoldi: ctot=27.063
sink ff1/CLK 1 1 1 1
end}
lassign [confirm_problems $debug drv/X 4] problems orders
check [expr {$problems eq "" && $orders eq "5"}] "confirming output: '[join $problems {; }]', orders $orders"
lassign [confirm_problems [string map {"order 5 n 4\ndebug arnoldi: ctot=27.063" "order 1 n 4\ndebug arnoldi: ctot=27.063"} $debug] drv/X 4] \
    problems orders
check [expr {$problems eq "" && $orders eq "1 5"}] "confirming output at order 1: '[join $problems {; }]', orders $orders"

set edits {
  "order 6" {"order 5 n 4\ndebug arnoldi: ctot=27.070" "order 6 n 4\ndebug arnoldi: ctot=27.070"} "reduction of order 6"
  "order 0" {"order 5 n 4\ndebug arnoldi: ctot=27.070" "order 0 n 4\ndebug arnoldi: ctot=27.070"} "reduction of order 0"
  "one node more" {"order 5 n 4\ndebug arnoldi: ctot=27.070" "order 5 n 5\ndebug arnoldi: ctot=27.070"} "reduction of 5 nodes*"
  "one node less" {"order 5 n 4\ndebug arnoldi: ctot=27.070" "order 5 n 3\ndebug arnoldi: ctot=27.070"} "reduction of 3 nodes*"
  "other pin" {"drvr pin drv/X\ndebug order 5 n 4\ndebug arnoldi: ctot=27.070" "drvr pin u1/X\ndebug order 5 n 4\ndebug arnoldi: ctot=27.070"} "reduction of 'u1/X'*"
  "one edge" {"ctot=27.063" "ctot=27.070"} "*for 1 total capacitances*"
  "zero total" {"ctot=27.063" "ctot=0.000"} "total capacitance '0.000'*"
  "one reduction" {"debug tridiagonal reduced matrix, drvr pin drv/X\ndebug order 5 n 4\ndebug arnoldi: ctot=27.063" "debug arnoldi: ctot=27.063"} "1 arnoldi reductions*"
}
foreach {name edit pattern} $edits {
  set edited [string map $edit $debug]
  check [expr {$edited ne $debug}] "confirming output edit '$name' changed nothing"
  lassign [confirm_problems $edited drv/X 4] problems
  check [has_problem $problems $pattern] "confirming output with $name: '[join $problems {; }]', expected '$pattern'"
}
lassign [confirm_problems "threads 1\nend" drv/X 4] problems
check [has_problem $problems "0 arnoldi reductions*"] "confirming output without debug lines: '[join $problems {; }]'"

# MEDIANS
foreach {values expected} {
  {3 1 2} 2
  {1 3 2} 2
  {2.5 1 4 3} 2.75
  {4 3 1 2.5} 2.75
  {7} 7
} {
  check [expr {[median $values] == $expected}] "median of $values is [median $values], not $expected"
}
foreach values {{5 1 9} {9 1 5} {1 9 5}} {
  check [expr {[spread $values] eq {5 1 9}}] "spread of $values is [spread $values]"
}
check [catch {median {}}] "median of no values gave a figure"

foreach {text expected} {1 1 1e-300 1 0 0 -1 0 9.9e299 1 1e300 0 inf 0 nan 0 {} 0 1x 0} {
  check [expr {[number $text] == $expected}] "number '$text' is [number $text], not $expected"
}

# WHOLE RUNS
set staScript [file join $benchFolder sta_arnoldi.tcl]
# The bench on a small tree, with awe_bench given as the one argument, must
# pass, and must exit 1 for every input or run it cannot use.
set awe [lindex $argv 0]
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] side_by_side_[pid]]
file delete -force $folder
set tree [file join $folder tree]
lassign [run [list [info nameofexecutable] [file join $benchFolder tree.tcl] -nodes 200 $tree]] code output
if {[check [expr {$code == 0}] "tree.tcl: exit $code\n$output"]} {
  set script [file join $benchFolder side_by_side.tcl]
  proc bench {arguments} {
    global script
    return [run [list [info nameofexecutable] $script {*}$arguments]]
  }

  if {[check [file executable $awe] "no awe_bench at '$awe'"]} {
    lassign [bench [list -runs 1 -awe $awe $tree]] code output
    check [expr {$code == 0 && [string match "*AWE over first report_dcalc*" $output]
                 && [string match "*PRIMA over first report_dcalc*" $output]
                 && [string match "*PRIMA rise: factor of G shared*" $output]}] "bench on the small tree: exit $code\n$output"
  }

  # OpenSTA script alone, on the netlist the bench wrote
  set netlist [file join $tree tree.v]
  if {[check [file isfile $netlist] "the bench wrote no $netlist"]} {
    set channel [open $netlist]
    set verilog [read $channel]
    close $channel
    set renamed [file join $folder renamed.v]
    set channel [open $renamed w]
    puts -nonewline $channel [string map {" ff1 (" " fx1 ("} $verilog]
    close $channel
    set good [dict create mode report_dcalc liberty [kit_liberty] netlist $netlist top tree \
                  spef [file join $tree tree.spef] driver drv]
    foreach {name settings pattern} [list \
        "no settings" "" "*WWD_BENCH must hold*" \
        "garbled settings" "mode report_dcalc liberty" "*WWD_BENCH must hold*" \
        "no driver setting" [dict remove $good driver] "*WWD_BENCH has no driver*" \
        "unknown mode" [dict replace $good mode report_checks] "*unknown mode 'report_checks'*" \
        "missing netlist" [dict replace $good netlist [file join $folder none.v]] "*no file*none.v*" \
        "instance missing from the netlist" [dict replace $good netlist $renamed] "*OpenSTA reported*ff1*" \
        "driver missing from the netlist" [dict replace $good driver nodriver] "*nodriver*"] {
      if {$settings eq ""} {
        lassign [run [list env -u WWD_BENCH sta -no_init -no_splash -threads 1 -exit $staScript]] code output
      } else {
        lassign [run [list env WWD_BENCH=$settings sta -no_init -no_splash -threads 1 -exit $staScript]] code output
      }
      check [expr {$code == 1 && [string match $pattern $output]}] \
          "OpenSTA script with $name: exit $code, expected 1 and '$pattern'\n$output"
    }
    lassign [run [list env WWD_BENCH=$good sta -no_init -no_splash -threads 1 -exit $staScript]] code output
    lassign [read_run $output {threads read_spef_us report_dcalc_us}] problems
    check [expr {$code == 0 && $problems eq ""}] "OpenSTA script on the small tree: exit $code, [join $problems {; }]"
  }

  proc fake {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel "#!/bin/sh\n$text"
    close $channel
    file attributes $path -permissions 0755
    return $path
  }
  set good "read_spef_us 1\nbuild_us 1\nstamp_us 1\nmoments_us 1\nfit_us 1\ntiming_us 1\nawe_us 1\n"
  foreach {name arguments pattern} [list \
      "failing awe_bench" [list -runs 1 -awe [fake failing "exit 1\n"] $tree] "*awe run 1: exit 1*" \
      "awe_bench without sinks" [list -runs 1 -awe [fake sinkless "printf '${good}end\\n'\n"] $tree] "*awe run 1: sinks*" \
      "awe_bench without end" [list -runs 1 -awe [fake endless "printf '$good'\n"] $tree] "*awe run 1: no end line*" \
      "missing awe_bench" [list -runs 1 -awe [file join $folder none] $tree] "*no file*none*" \
      "missing tree" [list -runs 1 -awe [fake failing "exit 1\n"] [file join $folder none]] "*no file*tree.spef*" \
      "missing kit Liberty" [list -runs 1 -kit [file join $folder none.lib] -awe [fake failing "exit 1\n"] $tree] \
          "*no file*none.lib*" \
      "zero runs" [list -runs 0 -awe [fake failing "exit 1\n"] $tree] "*-runs takes*" \
      "garbled cpus" [list -runs 1 -cpus 6:7 -awe [fake failing "exit 1\n"] $tree] "*-cpus takes*"] {
    lassign [bench $arguments] code output
    check [expr {$code == 1 && [string match $pattern $output]}] "bench with $name: exit $code, expected 1 and '$pattern'\n$output"
  }

  # The real awe_bench for AWE, and a PRIMA run that fails, prints a garbled
  # or foreign line, lacks a time, or changes its notes from one run to the
  # next.
  set real [file normalize $awe]
  proc primaFake {name text} {
    global real
    return [fake $name "case \"\$*\" in\n*\"-method prima\"*) $text ;;\n*) exec '$real' \"\$@\" ;;\nesac\n"]
  }
  set counter [file join $folder count]
  foreach {name runs body pattern} [list \
      "failing PRIMA" 1 "exit 1" "*prima run 1: exit 1*" \
      "PRIMA garbled time" 1 "'$real' \"\$@\" | sed 's/^reduce_us .*/reduce_us 12x/'" \
          "*prima run 1: *unread line 'reduce_us 12x'*" \
      "PRIMA warning line" 1 "'$real' \"\$@\" | sed 's/^end\$/Warning: late\\nend/'" \
          "*prima run 1: *unread line 'Warning: late'*" \
      "PRIMA without its total" 1 "'$real' \"\$@\" | grep -v '^prima_us'" "*prima run 1: *no prima_us line*" \
      "PRIMA as AWE" 1 "exec '$real' \"\$@\" -method awe" "*prima run 1: *no reduce_us line*" \
      "PRIMA notes that change" 2 \
          "echo x >> '$counter'; '$real' \"\$@\" | sed \"s/^note rise: /note rise: \$(wc -l < '$counter') /\""\
          "*prima run 2: notes*differ from run 1's*"] {
    file delete $counter
    lassign [bench [list -runs $runs -awe [primaFake [string map {" " _} $name] $body] $tree]] code output
    check [expr {$code == 1 && [string match $pattern $output]}] "bench with $name: exit $code, expected 1 and '$pattern'\n$output"
  }

  # a kit that does not exist
  set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
  set ::env(PDK) nokit
  lassign [bench [list -runs 1 -awe [fake failing "exit 1\n"] $tree]] code output
  if {$kit eq ""} { unset ::env(PDK) } else { set ::env(PDK) $kit }
  check [expr {$code == 1 && [string match "*no file*nokit*" $output]}] "bench with PDK nokit: exit $code\n$output"

  # OpenSTA absent from PATH
  set path $::env(PATH)
  set ::env(PATH) [join [lmap entry [split $path :] {
    expr {[file executable [file join $entry sta]] ? [continue] : $entry}
  }] :]
  lassign [bench [list -runs 1 -awe [fake failing "exit 1\n"] $tree]] code output
  set ::env(PATH) $path
  check [expr {$code == 1 && [string match "*no sta on PATH*" $output]}] "bench without sta: exit $code\n$output"
}
file delete -force $folder

puts "side_by_side_cases: [expr {$count - $failures}] passed, $failures failed"
exit [expr {$failures > 0 || $count == 0}]

set benchFolder [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $benchFolder]]

# Pins of the cells the netlist writer knows. Every input that is not on the
# SPEF net is tied to a top-level input of its own name in lower case.
set cellPins {
  sky130_fd_sc_hd__clkbuf_8 {inputs {A} outputs {X}}
  sky130_fd_sc_hd__dfrtp_4 {inputs {CLK D RESET_B} outputs {Q}}
}

proc usage {} {
  puts stderr "usage: tclsh side_by_side.tcl \[-runs N\] \[-cpus LIST\] -awe BINARY \[-liberty FILE\] \[-kit FILE\] FOLDER"
  exit 2
}

# SPEF CONNECTIONS
# Design name, input ports, net name, driver and sinks of a SPEF with exactly
# one *D_NET, as {problems dict}. Each pin is {instance pin cell}.
proc spef_connections {text} {
  set problems {}
  set design ""
  set ports {}
  set nets {}
  set driver {}
  set sinks {}
  set section ""
  foreach line [split $text \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0 || [string match //* $line]} { continue }
    set head [lindex $fields 0]
    if {$head eq "*DESIGN"} {
      set design [string trim [lindex $fields 1] \"]
    } elseif {$head in {*PORTS *CONN *CAP *RES *END}} {
      set section $head
    } elseif {$head eq "*D_NET"} {
      lappend nets [lindex $fields 1]
      set section ""
    } elseif {$section eq "*PORTS" && [string index $head 0] ne "*"} {
      if {[llength $fields] != 2} {
        lappend problems "garbled port line '$line'"
      } elseif {[lindex $fields 1] eq "I"} {
        lappend ports $head
      }
    } elseif {$section eq "*CONN"} {
      if {$head ne "*I" || [llength $fields] != 5 || [lindex $fields 3] ne "*D"
          || ![regexp {^([^:]+):([^:]+)$} [lindex $fields 1] -> instance pin]} {
        lappend problems "unread connection line '$line'"
        continue
      }
      set entry [list $instance $pin [lindex $fields 4]]
      switch [lindex $fields 2] {
        O {
          if {[llength $driver] > 0} { lappend problems "second driver in '$line'" }
          set driver $entry
        }
        I { lappend sinks $entry }
        default { lappend problems "pin direction of '$line' is neither I nor O" }
      }
    }
  }
  if {$design eq ""} { lappend problems "no *DESIGN name" }
  if {[llength $nets] != 1} { lappend problems "[llength $nets] nets, the bench takes one" }
  if {[llength $ports] == 0} { lappend problems "no input port in *PORTS" }
  if {[llength $driver] == 0} { lappend problems "no driver in *CONN" }
  if {[llength $sinks] == 0} { lappend problems "no sink in *CONN" }
  return [list $problems [dict create design $design port [lindex $ports 0] net [lindex $nets 0] \
                              driver $driver sinks $sinks]]
}

# distinct node names of the *CAP and *RES sections
proc spef_nodes {text} {
  set names {}
  set section ""
  foreach line [split $text \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[string index [lindex $fields 0] 0] eq "*"} {
      set section [lindex $fields 0]
    } elseif {$section eq "*CAP" && [llength $fields] == 3} {
      dict set names [lindex $fields 1] 1
    } elseif {$section eq "*RES" && [llength $fields] == 4} {
      dict set names [lindex $fields 1] 1
      dict set names [lindex $fields 2] 1
    }
  }
  return [dict size $names]
}

# VERILOG
# The net driven by the driver's output into every sink pin, the driver's
# input on the first input port; as {problems text}.
proc verilog_text {connections} {
  global cellPins
  set problems {}
  set net [dict get $connections net]
  set port [dict get $connections port]
  set tied {}
  set instances {}
  set entries [list [dict get $connections driver] {*}[dict get $connections sinks]]
  foreach entry $entries {
    lassign $entry instance pin cell
    if {![dict exists $cellPins $cell]} {
      lappend problems "no pin list of cell $cell"
      continue
    }
    set inputs [dict get $cellPins $cell inputs]
    set outputs [dict get $cellPins $cell outputs]
    set driving [expr {$entry eq [dict get $connections driver]}]
    if {$pin ni [expr {$driving ? $outputs : $inputs}]} {
      lappend problems "$instance:$pin is not an [expr {$driving ? "output" : "input"}] of $cell"
      continue
    }
    set bindings {}
    foreach name [concat $inputs $outputs] {
      if {$name eq $pin} {
        lappend bindings ".$name\($net\)"
      } elseif {$name in $outputs} {
        lappend bindings ".$name\(\)"
      } elseif {$driving} {
        lappend bindings ".$name\($port\)"
      } else {
        set input [string tolower $name]
        if {$input ni $tied} { lappend tied $input }
        lappend bindings ".$name\($input\)"
      }
    }
    lappend instances "  $cell $instance ([join $bindings {, }]);"
  }
  set inputs [list $port {*}$tied]
  set lines [list "module [dict get $connections design] ([join $inputs {, }]);"]
  foreach input $inputs { lappend lines "  input $input;" }
  lappend lines "  wire $net;" {*}$instances endmodule
  return [list $problems [join $lines \n]\n]
}

# RUN OUTPUTS
proc number {text} {
  return [expr {[string is double -strict $text] && $text > 0 && $text < 1e300}]
}

# Named times in microseconds, the four figures of every sink and the notes,
# from the output of one run; keys lists the time names the run must print,
# each once. Returns {problems dict}.
proc read_run {output keys} {
  set problems {}
  set times {}
  set sinks {}
  set notes {}
  set ended 0
  foreach line [split $output \n] {
    if {$line eq ""} { continue }
    set fields [regexp -all -inline {\S+} $line]
    set head [lindex $fields 0]
    if {$ended} {
      lappend problems "line after the end: '$line'"
    } elseif {$head eq "end" && [llength $fields] == 1} {
      set ended 1
    } elseif {$head in $keys && [llength $fields] == 2 && [number [lindex $fields 1]]} {
      if {[dict exists $times $head]} { lappend problems "second $head line" }
      dict set times $head [lindex $fields 1]
    } elseif {$head eq "note" && [llength $fields] > 1} {
      lappend notes [string range $line 5 end]
    } elseif {$head eq "sink" && [llength $fields] == 6} {
      set pin [lindex $fields 1]
      regsub {/([^/]+)$} $pin {:\1} pin
      set figures [lrange $fields 2 end]
      if {[llength [lmap value $figures {expr {[number $value] ? $value : [continue]}}]] != 4} {
        lappend problems "sink $pin has a figure that is not a positive number: '$line'"
      } elseif {[dict exists $sinks $pin]} {
        lappend problems "second line of sink $pin"
      } else {
        dict set sinks $pin $figures
      }
    } else {
      lappend problems "unread line '$line'"
    }
  }
  if {!$ended} { lappend problems "no end line" }
  foreach key $keys {
    if {![dict exists $times $key]} { lappend problems "no $key line" }
  }
  return [list $problems [dict create times $times sinks $sinks notes $notes]]
}

# the sinks of a run against the SPEF's, by name
proc sink_problems {sinks connections} {
  set expected [lsort [lmap entry [dict get $connections sinks] {
    lassign $entry instance pin
    string cat $instance : $pin
  }]]
  set found [lsort [dict keys $sinks]]
  if {$found eq $expected} { return {} }
  return [list "sinks '[join $found]' differ from the SPEF's '[join $expected]'"]
}

# The debug lines of the confirming OpenSTA run must show the arnoldi
# reduction of the driver's net at every node, of order 1 to 5, and its delay
# calculation for two different total capacitances, rise and fall.
proc confirm_problems {output driverPin nodes} {
  set problems {}
  set reductions 0
  set orders {}
  set totals {}
  set reduced ""
  foreach line [split $output \n] {
    if {[regexp {^debug tridiagonal reduced matrix, drvr pin (\S+)$} $line -> pin]} {
      set reduced $pin
    } elseif {[regexp {^debug order (\d+) n (\d+)$} $line -> order count]} {
      if {$reduced ne $driverPin} {
        lappend problems "reduction of '$reduced', not of $driverPin"
      } elseif {$count != $nodes} {
        lappend problems "reduction of $count nodes, the net has $nodes"
      } elseif {$order < 1 || $order > 5} {
        lappend problems "reduction of order $order"
      } else {
        incr reductions
        lappend orders $order
      }
      set reduced ""
    } elseif {[regexp {^debug arnoldi: ctot=(\S+)$} $line -> total]} {
      if {![number $total]} {
        lappend problems "total capacitance '$total' is not a positive number"
      } elseif {$total ni $totals} {
        lappend totals $total
      }
    }
  }
  if {$reductions < 2} { lappend problems "$reductions arnoldi reductions of $driverPin, both edges need two" }
  if {[llength $totals] < 2} { lappend problems "arnoldi delay calculation for [llength $totals] total capacitances, not two" }
  return [list $problems [lsort -unique $orders]]
}

# MEDIANS
proc median {values} {
  if {[llength $values] == 0} { error "no values to take a median of" }
  set sorted [lsort -real $values]
  set middle [expr {[llength $sorted] / 2}]
  if {[llength $sorted] % 2} { return [lindex $sorted $middle] }
  return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc spread {values} {
  set sorted [lsort -real $values]
  return [list [median $values] [lindex $sorted 0] [lindex $sorted end]]
}

# RUNS
proc fail {message} {
  puts stderr "side_by_side.tcl: $message"
  exit 1
}

# exit code and joined stdout and stderr of a command
proc run {command} {
  set code 0
  if {[catch {exec {*}$command 2>@1} output options]} {
    set status [lindex [dict get $options -errorcode] 0]
    set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : $status}]
  }
  return [list $code $output]
}

proc pinned {command} {
  global cpus
  if {$cpus eq ""} { return $command }
  return [list taskset -c $cpus {*}$command]
}

proc sta_run {mode} {
  global settings staScript
  set ::env(WWD_BENCH) [dict replace $settings mode $mode]
  return [run [pinned [list sta -no_init -no_splash -threads 1 -exit $staScript]]]
}

# the kit's tt Liberty under PDK_ROOT and PDK, or "" without them
proc kit_liberty {} {
  if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} { return "" }
  return [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

proc milliseconds {microseconds} { return [format %.3f [expr {$microseconds / 1000.0}]] }

proc main {arguments} {
  global root cpus settings staScript
  set runs 11
  set cpus ""
  set awe ""
  set liberty [file join $root lib tt wuwiredelay_tt.lib]
  set kit [kit_liberty]
  set folder ""
  for {set k 0} {$k < [llength $arguments]} {incr k} {
    set word [lindex $arguments $k]
    if {$word in {-runs -cpus -awe -liberty -kit}} {
      if {[incr k] >= [llength $arguments]} { usage }
      set [string range $word 1 end] [lindex $arguments $k]
    } elseif {[string index $word 0] eq "-" || $folder ne ""} {
      usage
    } else {
      set folder [file normalize $word]
    }
  }
  if {$folder eq "" || $awe eq ""} { usage }
  if {![string is integer -strict $runs] || $runs < 1 || $runs > 1000} { fail "-runs takes 1 to 1000, not '$runs'" }
  if {$cpus ne "" && ![regexp {^[0-9]+([,-][0-9]+)*$} $cpus]} { fail "-cpus takes a taskset list, not '$cpus'" }
  if {$kit eq ""} { fail "no kit Liberty: give -kit or set PDK_ROOT and PDK" }
  set spef [file join $folder tree.spef]
  set staScript [file join $::benchFolder sta_arnoldi.tcl]
  foreach path [list $spef $liberty $kit $awe $staScript] {
    if {![file isfile $path]} { fail "no file $path" }
  }
  foreach tool [concat sta [expr {$cpus eq "" ? {} : "taskset"}]] {
    if {[auto_execok $tool] eq ""} { fail "no $tool on PATH" }
  }

  # netlist of the SPEF's connections
  set channel [open $spef]
  set text [read $channel]
  close $channel
  lassign [spef_connections $text] problems connections
  if {[llength $problems] > 0} { fail "$spef: [join $problems {; }]" }
  lassign [verilog_text $connections] problems verilog
  if {[llength $problems] > 0} { fail "$spef: [join $problems {; }]" }
  set netlist [file join $folder tree.v]
  set channel [open $netlist w]
  puts -nonewline $channel $verilog
  close $channel
  set nodes [spef_nodes $text]
  set driver [lindex [dict get $connections driver] 0]
  set driverPin $driver/[lindex [dict get $connections driver] 1]
  set settings [dict create liberty $kit netlist $netlist top [dict get $connections design] spef $spef driver $driver]

  lassign [run {sta -version}] code version
  if {$code != 0} { fail "sta -version: exit $code\n$version" }
  puts stderr "OpenSTA $version, [llength [dict get $connections sinks]] sinks, $nodes nodes"

  # An untimed run with the arnoldi debug lines on shows that the calculator
  # ran, because report_dcalc prints the driver's lumped table and never
  # names the calculator.
  lassign [sta_run confirm] code output
  if {$code != 0} { fail "confirming OpenSTA run: exit $code\n$output" }
  lassign [confirm_problems $output $driverPin $nodes] problems orders
  if {[llength $problems] > 0} { fail "confirming OpenSTA run: [join $problems {; }]" }
  set debugLines [regexp -all -inline -line {^debug .*$} $output]
  set reductions [llength [lsearch -all $debugLines "debug order *"]]
  set delayCalculations [llength [lsearch -all $debugLines "debug arnoldi: ctot=*"]]
  puts stderr "arnoldi confirmed: $reductions reductions of $driverPin of order $orders, $delayCalculations delay calculations"

  # TIMED RUNS
  # The four kinds of process take turns, so drift of the host falls on all.
  # PRIMA is the AWE binary with -method prima.
  set kinds [list \
      report_dcalc {threads read_spef_us report_dcalc_us} \
      find_delays {threads read_spef_us find_delays_us} \
      awe {read_spef_us build_us stamp_us moments_us fit_us timing_us awe_us} \
      prima {read_spef_us build_us stamp_us moments_us reduce_us timing_us prima_us}]
  set samples {}
  set notes {}
  for {set k 1} {$k <= $runs} {incr k} {
    foreach {kind keys} $kinds {
      if {$kind in {awe prima}} {
        lassign [run [pinned [list $awe -method $kind -liberty $liberty $spef]]] code output
      } else {
        lassign [sta_run $kind] code output
      }
      if {$code != 0} { fail "$kind run $k: exit $code\n$output" }
      lassign [read_run $output $keys] problems figures
      lappend problems {*}[sink_problems [dict get $figures sinks] $connections]
      set times [dict get $figures times]
      if {[dict exists $times threads] && [dict get $times threads] != 1} {
        lappend problems "OpenSTA ran [dict get $times threads] threads"
      }
      if {[llength $problems] > 0} { fail "$kind run $k: [join $problems {; }]\n$output" }
      if {$kind in {awe prima}} {
        if {$k == 1} {
          dict set notes $kind [dict get $figures notes]
        } elseif {[dict get $figures notes] ne [dict get $notes $kind]} {
          fail "$kind run $k: notes '[join [dict get $figures notes] {; }]' differ from run 1's\
                '[join [dict get $notes $kind] {; }]'"
        }
      }
      set line "run $k of $runs, $kind:"
      dict for {key value} [dict remove $times threads] {
        dict lappend samples "$kind $key" $value
        append line " [string range $key 0 end-3] [milliseconds $value] ms"
      }
      puts stderr $line
    }
  }

  # REPORT
  puts "AWE and PRIMA at q = 8 against OpenSTA's arnoldi calculator on $spef"
  puts "OpenSTA [string trim $version], first report_dcalc with $reductions arnoldi reductions of $driverPin of order\
        $orders and $delayCalculations arnoldi delay calculations"
  puts "[llength [dict get $connections sinks]] sinks, $nodes nodes, median, min and max of $runs runs of each process"
  foreach note [dict get $notes awe] { puts "AWE $note" }
  foreach note [dict get $notes prima] { puts "PRIMA $note" }
  puts ""
  puts [format "%-44s %10s %10s %10s" step "median ms" "min ms" "max ms"]
  set rows {
    "report_dcalc read_spef_us" "OpenSTA read_spef"
    "report_dcalc report_dcalc_us" "OpenSTA first report_dcalc"
    "find_delays find_delays_us" "OpenSTA find_delays alone"
    "awe read_spef_us" "AWE readSpef"
    "awe build_us" "AWE buildNets"
    "awe stamp_us" "AWE stamps, both edges"
    "awe moments_us" "AWE one factor, moments to 15, both edges"
    "awe fit_us" "AWE fitNet, both edges"
    "awe timing_us" "AWE candidates, both edges"
    "awe awe_us" "AWE from the built net"
    "prima build_us" "PRIMA buildNets"
    "prima stamp_us" "PRIMA stamps, both edges"
    "prima moments_us" "PRIMA one factor, moments to 7, both edges"
    "prima reduce_us" "PRIMA reduce at q = 8, both edges"
    "prima timing_us" "PRIMA candidates and choice, both edges"
    "prima prima_us" "PRIMA from the built net"
  }
  set medians {}
  foreach {key name} $rows {
    lassign [spread [dict get $samples $key]] middle least greatest
    dict set medians $key $middle
    puts [format "%-44s %10s %10s %10s" $name [milliseconds $middle] [milliseconds $least] [milliseconds $greatest]]
  }
  set aweTime [dict get $medians "awe awe_us"]
  set built [expr {$aweTime + [dict get $medians "awe build_us"]}]
  set primaTime [dict get $medians "prima prima_us"]
  set primaBuilt [expr {$primaTime + [dict get $medians "prima build_us"]}]
  set report [dict get $medians "report_dcalc report_dcalc_us"]
  set alone [dict get $medians "find_delays find_delays_us"]
  set reading [expr {double([dict get $medians "awe read_spef_us"])}]
  puts "\nratios of medians"
  foreach {name ratio} [list \
      "AWE over first report_dcalc" [expr {double($aweTime) / $report}] \
      "AWE with buildNets over first report_dcalc" [expr {double($built) / $report}] \
      "AWE over find_delays alone" [expr {double($aweTime) / $alone}] \
      "PRIMA over first report_dcalc" [expr {double($primaTime) / $report}] \
      "PRIMA with buildNets over first report_dcalc" [expr {double($primaBuilt) / $report}] \
      "PRIMA over find_delays alone" [expr {double($primaTime) / $alone}] \
      "PRIMA over AWE" [expr {double($primaTime) / $aweTime}] \
      "readSpef over read_spef" [expr {$reading / [dict get $medians "report_dcalc read_spef_us"]}] \
      "readSpef and buildNets over read_spef" \
      [expr {($reading + [dict get $medians "awe build_us"]) / [dict get $medians "report_dcalc read_spef_us"]}]] {
    puts [format "%-44s %10.3f" $name $ratio]
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  main $argv
}

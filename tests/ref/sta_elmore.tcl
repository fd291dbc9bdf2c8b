source [file join [file dirname [file normalize [info script]]] common.tcl]

# OpenSTA's interfaces for parasitic values, pin capacitances and delays
# take single-precision floats, so its figures can differ from this double
# precision tree sum by a few parts in 1e8.
set tolerance 1e-6
set liberty [file join $root lib tt wuwiredelay_tt.lib]
set folder [scratch_folder sta_elmore]

# SPICE VALUES
set suffixScale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

# a SPICE number with an optional scale suffix as a double, or ""
proc spice_number {text} {
  if {![regexp -nocase {^((?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
    return ""
  }
  set value [expr {double($number)}]
  if {$suffix ne ""} {
    set value [expr {$value * [dict get $::suffixScale [string tolower $suffix]]}]
  }
  return $value
}

# CONVERTER NETLIST
# Every subcircuit as a dict with its SPEF pins, ports, coupling factor,
# resistors and grounded capacitance per node. Returns {problems nets}.
proc read_netlist {text} {
  set problems {}
  set nets {}
  set pins {}
  set net {}
  foreach line [split $text \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} { continue }
    if {[regexp {^\* pins: (.*)$} $line -> pins]} { continue }
    if {[string index $line 0] eq "*"} { continue }
    set head [string tolower [lindex $fields 0]]
    if {$head ne ".subckt" && $net eq ""} {
      lappend problems "line outside a subcircuit: '$line'"
      continue
    }
    if {$head eq ".subckt"} {
      set ports [lrange $fields 2 end-1]
      if {$net ne "" || ![regexp {^k=(.+)$} [lindex $fields end] -> factorText]
          || [set factor [spice_number $factorText]] eq ""
          || [llength $pins] != [llength $ports] || [llength $ports] < 2} {
        lappend problems "garbled subcircuit line '$line' (pins '$pins')"
        set net ""
        continue
      }
      set net [dict create name [lindex $fields 1] pins $pins ports $ports factor $factor \
                   resistors {} caps {}]
      set pins {}
    } elseif {$head eq ".ends"} {
      lappend nets $net
      set net ""
    } elseif {[string index $head 0] eq "r"} {
      set value [spice_number [lindex $fields 3]]
      if {[llength $fields] != 4 || $value eq "" || $value <= 0 || [lindex $fields 1] eq [lindex $fields 2]} {
        lappend problems "garbled resistor line '$line'"
        continue
      }
      dict lappend net resistors [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 2] $value]
    } elseif {[string index $head 0] eq "c"} {

      # A same-net capacitor is refused. OpenSTA grounds it at both ends and
      # the tree sum has no term for it.
      if {[llength $fields] != 4 || [lindex $fields 2] ne "0"} {
        lappend problems "capacitor line '$line' is not a grounded capacitor"
        continue
      }
      set text [lindex $fields 3]
      set scale 1
      if {[regexp {^\{k\*(.*)\}$} $text -> text]} {
        set scale [dict get $net factor]
      }
      set value [spice_number $text]
      if {$value eq ""} {
        lappend problems "garbled capacitor line '$line'"
        continue
      }
      set node [lindex $fields 1]
      set sum [expr {[dict exists $net caps $node] ? [dict get $net caps $node] : 0.0}]
      dict set net caps $node [expr {$sum + $scale * $value}]
    } else {
      lappend problems "unread line '$line'"
    }
  }
  if {$net ne ""} { lappend problems "subcircuit [dict get $net name] has no .ends" }
  if {[llength $nets] == 0} { lappend problems "no subcircuit" }
  return [list $problems $nets]
}

# RESISTOR TREE
# Parent, resistor into each node and the nodes in breadth-first order from
# the driver port. Returns {problems tree}.
proc resistor_tree {net} {
  set driver [lindex [dict get $net ports] 0]
  set nodes [dict create]
  set neighbours [dict create]
  foreach node [dict get $net ports] { dict set nodes $node 1 }
  foreach node [dict keys [dict get $net caps]] { dict set nodes $node 1 }
  foreach resistor [dict get $net resistors] {
    lassign $resistor name first second
    dict set nodes $first 1
    dict set nodes $second 1
    dict lappend neighbours $first [list $second $name]
    dict lappend neighbours $second [list $first $name]
  }

  set order [list $driver]
  set parent [dict create $driver ""]
  set edge [dict create $driver ""]
  for {set k 0} {$k < [llength $order]} {incr k} {
    set node [lindex $order $k]
    if {![dict exists $neighbours $node]} { continue }
    foreach pair [dict get $neighbours $node] {
      lassign $pair other name
      if {[dict exists $parent $other]} { continue }
      dict set parent $other $node
      dict set edge $other $name
      lappend order $other
    }
  }

  set problems {}
  set unreached {}
  foreach node [dict keys $nodes] {
    if {![dict exists $parent $node]} { lappend unreached $node }
  }
  if {[llength $unreached] > 0} {
    lappend problems "[dict get $net name]: no resistor path from $driver to [join $unreached {, }]"
  }
  if {[llength [dict get $net resistors]] != [dict size $nodes] - 1} {
    lappend problems "[dict get $net name]: [llength [dict get $net resistors]] resistors on [dict size $nodes] nodes is no tree"
  }
  return [list $problems [dict create driver $driver order $order parent $parent edge $edge]]
}

# Elmore delay of every sink port by the tree sum over every node k of the
# resistance shared by the paths to the sink and to k, times C_k. Loads are
# added to the sink nodes, keyed by port.
proc elmore_delays {net tree resistances loads} {
  set parent [dict get $tree parent]
  set edge [dict get $tree edge]
  set order [dict get $tree order]
  set pathResistance [dict create]
  foreach node $order {
    set up [dict get $parent $node]
    dict set pathResistance $node [expr {$up eq "" ? 0.0
        : [dict get $pathResistance $up] + [dict get $resistances [dict get $edge $node]]}]
  }
  set capacitance [dict get $net caps]
  dict for {port load} $loads {
    set sum [expr {[dict exists $capacitance $port] ? [dict get $capacitance $port] : 0.0}]
    dict set capacitance $port [expr {$sum + $load}]
  }

  set delays [dict create]
  foreach sink [lrange [dict get $net ports] 1 end] {
    set path [dict create]
    for {set node $sink} {$node ne ""} {set node [dict get $parent $node]} {
      dict set path $node 1
    }
    set shared [dict create]
    set delay 0.0
    foreach node $order {
      if {[dict exists $path $node]} {
        dict set shared $node [dict get $pathResistance $node]
      } else {
        dict set shared $node [dict get $shared [dict get $parent $node]]
      }
      if {[dict exists $capacitance $node]} {
        set delay [expr {$delay + [dict get $shared $node] * [dict get $capacitance $node]}]
      }
    }
    dict set delays $sink $delay
  }
  return $delays
}

# sink ports at or below the node that a resistor feeds
proc downstream_sinks {net tree resistor} {
  set parent [dict get $tree parent]
  set edge [dict get $tree edge]
  set result {}
  foreach sink [lrange [dict get $net ports] 1 end] {
    for {set node $sink} {$node ne ""} {set node [dict get $parent $node]} {
      if {[dict get $edge $node] eq $resistor} {
        lappend result $sink
        break
      }
    }
  }
  return $result
}

# LIBERTY
# rise_capacitance of a cell pin in farad, or "" when it is not found
proc liberty_rise_capacitance {text cell pin} {
  if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*"?(pf|ff)"?\s*\)} $text -> unit]} { return "" }
  set start [string first "cell (\"$cell\")" $text]
  if {$start < 0} { return "" }
  set end [string first "cell (" $text [expr {$start + 1}]]
  if {$end < 0} { set end [string length $text] }
  set block [string range $text $start $end]
  set pinStart [string first "pin (\"$pin\")" $block]
  if {$pinStart < 0} { return "" }
  set pinEnd [string first "pin (" $block [expr {$pinStart + 1}]]
  if {$pinEnd < 0} { set pinEnd [string length $block] }
  if {![regexp {rise_capacitance\s*:\s*([0-9.eE+-]+)\s*;} [string range $block $pinStart $pinEnd] -> value]
      || ![string is double -strict $value]} {
    return ""
  }
  return [expr {$value * ($unit eq "pf" ? 1e-12 : 1e-15)}]
}

# OPENSTA
proc opensta_pin {spefPin} {
  regsub {:([^:]+)$} $spefPin {/\1} pin
  return $pin
}

# OpenSTA run on a case that prints, for every driver, the load pins of its
# net and, for every sink, its Liberty pin capacitance (min and max over rise
# and fall) and find_elmore at rise and max. The mode no_delays leaves out
# the delay calculation that makes the reduced Elmore models, and
# no_find_elmore deletes the command.
proc opensta_run {case nets mode} {
  set drivers {}
  foreach net $nets {
    set pins [lmap pin [dict get $net pins] {opensta_pin $pin}]
    lappend drivers [lindex $pins 0] [lrange $pins 1 end]
  }
  set lines [list [list read_liberty $::liberty] [list read_verilog [file join $::netsFolder $case.v]] \
                 [list link_design $case] [list read_spef [file join $::netsFolder $case.spef]] \
                 {set_delay_calculator dmp_ceff_elmore}]
  if {$mode ne "no_delays"} { lappend lines sta::find_delays }
  if {$mode eq "no_find_elmore"} { lappend lines {rename sta::find_elmore {}} }
  lappend lines {set scene [sta::cmd_scene]} [list set drivers $drivers] {
foreach {driver sinks} $drivers {
  set driverPin [get_pins $driver]
  set loads {}
  foreach pin [get_pins -of_objects [get_nets -of_objects $driverPin]] {
    if {[$pin is_load]} { lappend loads [get_full_name $pin] }
  }
  puts [list loads $driver {*}[lsort $loads]]
  foreach sink $sinks {
    set pin [get_pins $sink]
    set port [$pin liberty_port]
    puts [list pin $sink [get_name [$port cell]] [get_name $port] [$port capacitance $scene min] [$port capacitance $scene max]]
    puts [list elmore $driver $sink [sta::find_elmore $driverPin $pin rise max]]
  }
}
puts end}
  set script [file join $::folder ${case}_$mode.tcl]
  write_text $script [join $lines \n]\n
  return [run [list sta -no_init -no_splash -exit $script]]
}

# The printed figures as a dict with loads per driver, and cell, port, min
# and max capacitance and Elmore delay per sink. Returns {problems figures}.
proc read_opensta {code output nets} {
  set problems {}
  if {$code != 0} { lappend problems "sta exit $code\n$output" }
  set figures [dict create loads {} pins {} elmore {}]
  set ended 0
  foreach line [split $output \n] {
    if {$line eq ""} { continue }
    if {[catch {lindex $line 0} head]} { set head "" }
    if {$ended} {
      lappend problems "line after the end: '$line'"
    } elseif {$head eq "end" && [llength $line] == 1} {
      set ended 1
    } elseif {$head eq "loads" && [llength $line] >= 2} {
      dict set figures loads [lindex $line 1] [lrange $line 2 end]
    } elseif {$head eq "pin" && [llength $line] == 6
              && [string is double -strict [lindex $line 4]] && [string is double -strict [lindex $line 5]]} {
      dict set figures pins [lindex $line 1] [lrange $line 2 5]
    } elseif {$head eq "elmore" && [llength $line] == 4} {
      lassign $line -> driver sink value
      if {![string is double -strict $value] || $value <= 0} {
        lappend problems "OpenSTA gave no Elmore delay from $driver to $sink: '$value'"
        continue
      }
      dict set figures elmore $sink $value
    } else {
      lappend problems "unread OpenSTA line '$line'"
    }
  }
  if {!$ended} { lappend problems "OpenSTA output has no end line" }

  foreach net $nets {
    set pins [lmap pin [dict get $net pins] {opensta_pin $pin}]
    set driver [lindex $pins 0]
    set sinks [lsort [lrange $pins 1 end]]
    if {![dict exists $figures loads $driver]} {
      lappend problems "OpenSTA printed no loads for $driver"
    } elseif {[dict get $figures loads $driver] ne $sinks} {
      lappend problems "OpenSTA loads of $driver are '[dict get $figures loads $driver]', the netlist has '$sinks'"
    }
    foreach sink $sinks {
      foreach kind {pins elmore} {
        if {![dict exists $figures $kind $sink]} { lappend problems "OpenSTA printed no $kind line for $sink" }
      }
    }
  }
  return [list $problems $figures]
}

# COMPARISON
# sinks whose tree sum differs from OpenSTA by more than the tolerance
proc disagreeing {reported computed} {
  set sinks {}
  dict for {sink value} $computed {
    if {![dict exists $reported $sink]
        || abs($value - [dict get $reported $sink]) > $::tolerance * abs([dict get $reported $sink])} {
      lappend sinks $sink
    }
  }
  return [lsort $sinks]
}

# tree sum with every resistance scaled, keyed by OpenSTA pin
proc scaled_delays {net tree loads scales} {
  set resistances [dict create]
  foreach resistor [dict get $net resistors] {
    lassign $resistor name first second value
    set scale [expr {[dict exists $scales $name] ? [dict get $scales $name] : [dict get $scales *]}]
    dict set resistances $name [expr {$value * $scale}]
  }
  set delays [dict create]
  dict for {port delay} [elmore_delays $net $tree $resistances $loads] {
    set index [lsearch -exact [dict get $net ports] $port]
    dict set delays [opensta_pin [lindex [dict get $net pins] $index]] $delay
  }
  return $delays
}

set libertyText ""
if {[check [file isfile $liberty] "no file $liberty"]} {
  set libertyText [read_text $liberty]
}

# CASES
foreach case {ladder random_40 balanced_16 random_200 coupled_pair} {
  lassign [convert [list [file join $netsFolder $case.spef]]] code output
  if {![check [expr {$code == 0}] "converter on $case.spef: exit $code\n$output"]} { continue }
  lassign [read_netlist $output] problems nets
  if {![check [expr {[llength $problems] == 0}] "$case netlist: [join $problems \n]"]} { continue }

  lassign [opensta_run $case $nets normal] code output
  lassign [read_opensta $code $output $nets] problems figures
  if {![check [expr {[llength $problems] == 0}] "$case OpenSTA: [join $problems \n]"]} { continue }

  foreach net $nets {
    lassign [resistor_tree $net] problems tree
    if {![check [expr {[llength $problems] == 0}] "$case: [join $problems \n]"]} { continue }

    # Loads are the rise pin capacitance that OpenSTA reports as the max of
    # rise and fall. The Liberty's rise_capacitance must match it, so that a
    # library with the fall value above the rise value fails here.
    set loads [dict create]
    set loadsFound 1
    foreach port [lrange [dict get $net ports] 1 end] spefPin [lrange [dict get $net pins] 1 end] {
      set pin [opensta_pin $spefPin]
      lassign [dict get $figures pins $pin] cell libertyPin minimum maximum
      set rise [liberty_rise_capacitance $libertyText $cell $libertyPin]
      if {![check [expr {$rise ne "" && abs($maximum - $rise) <= $tolerance * $rise}] \
                "$case $pin: OpenSTA pin capacitance $minimum to $maximum F, Liberty rise_capacitance of $cell $libertyPin '$rise' F"]} {
        set loadsFound 0
      }
      dict set loads $port $maximum
    }
    if {!$loadsFound} { continue }

    set reported [dict filter [dict get $figures elmore] script {pin value} {
      expr {[lsearch -exact [lmap spefPin [dict get $net pins] {opensta_pin $spefPin}] $pin] > 0}
    }]
    set computed [scaled_delays $net $tree $loads {* 1}]
    set sinks [lsort [dict keys $computed]]
    check [expr {[disagreeing $reported $computed] eq ""}] \
        "$case [dict get $net name]: tree sum and find_elmore differ at [disagreeing $reported $computed]"

    set worst 0.0
    dict for {pin value} $computed {
      set worst [expr {max($worst, abs($value - [dict get $reported $pin]) / [dict get $reported $pin])}]
    }
    puts [format "%s %s: %d sinks, largest relative difference %.2e" $case [dict get $net name] [llength $sinks] $worst]
    if {$case in {ladder coupled_pair}} {
      dict for {pin value} $computed {
        puts [format "  %s: find_elmore %.7f ps, tree sum %.7f ps" $pin [expr {[dict get $reported $pin] * 1e12}] [expr {$value * 1e12}]]
      }
    }

    # tolerance edges, with the tree sum moved up and down
    foreach offset {0.9e-6 -0.9e-6 1.1e-6 -1.1e-6} {
      set moved [dict map {pin value} $computed {expr {$value * (1 + $offset)}}]
      set expected [expr {abs($offset) > $tolerance ? $sinks : ""}]
      check [expr {[disagreeing $reported $moved] eq $expected}] \
          "$case [dict get $net name]: tree sum moved by $offset disagrees at '[disagreeing $reported $moved]'"
    }

    # A SPEF read in the wrong resistance unit moves every sink.
    foreach scale {1000 0.001} {
      set wrong [scaled_delays $net $tree $loads [list * $scale]]
      check [expr {[disagreeing $reported $wrong] eq $sinks}] \
          "$case [dict get $net name]: resistances times $scale disagree only at '[disagreeing $reported $wrong]'"
    }

    # One resistor off by 10% moves exactly the sinks below it. The resistor
    # is the first with some but not all sinks below it, or the one into the
    # only sink.
    set changed ""
    foreach resistor [dict get $net resistors] {
      set below [llength [downstream_sinks $net $tree [lindex $resistor 0]]]
      if {$below > 0 && $below < [llength $sinks]} {
        set changed [lindex $resistor 0]
        break
      }
    }
    if {$changed eq ""} {
      set changed [dict get $tree edge [lindex [dict get $net ports] 1]]
    }
    set below [lsort [lmap port [downstream_sinks $net $tree $changed] {
      opensta_pin [lindex [dict get $net pins] [lsearch -exact [dict get $net ports] $port]]
    }]]
    foreach scale {1.1 0.9} {
      set wrong [scaled_delays $net $tree $loads [list * 1 $changed $scale]]
      check [expr {[disagreeing $reported $wrong] eq $below}] \
          "$case [dict get $net name]: $changed times $scale disagrees at '[disagreeing $reported $wrong]', expected '$below'"
    }
    puts "  $changed times 1.1 and 0.9 fails at [llength $below] of [llength $sinks] sinks"

    # hand figures of the ladder, 5.0 ps and 11.0 ps before the loads
    if {$case eq "ladder"} {
      set load [dict get $loads f1_CLK]
      set f1 [expr {100 * (50e-15 + 2 * $load)}]
      set f2 [expr {$f1 + 200 * (30e-15 + $load)}]
      foreach pin {f1/CLK f2/CLK} hand [list $f1 $f2] {
        check [expr {abs([dict get $computed $pin] - $hand) <= 1e-12 * $hand}] \
            "ladder $pin: tree sum [dict get $computed $pin], hand figure $hand"
      }
    }
  }
}

# BROKEN INPUTS
# OpenSTA runs of the ladder without the reduced models and without the
# command, and its real output with a line dropped or garbled, must be refused.
lassign [convert [list [file join $netsFolder ladder.spef]]] code output
lassign [read_netlist $output] problems ladderNets
if {[check [expr {$code == 0 && [llength $problems] == 0}] "ladder netlist: $problems"]} {
  lassign [opensta_run ladder $ladderNets no_delays] code output
  lassign [read_opensta $code $output $ladderNets] problems
  check [expr {[llength [lsearch -all $problems "OpenSTA gave no Elmore delay*"]] == 2}] \
      "ladder without delay calculation: expected no Elmore delay at both sinks, got:\n[join $problems \n]"

  lassign [opensta_run ladder $ladderNets no_find_elmore] code output
  lassign [read_opensta $code $output $ladderNets] problems
  check [expr {$code != 0 && [llength $problems] > 0}] "ladder without sta::find_elmore: exit $code, accepted"

  lassign [opensta_run ladder $ladderNets normal] code output
  set edits [list \
      "dropped f2 line" [join [lsearch -all -inline -not [split $output \n] {elmore drv/X f2/CLK *}] \n] \
      "garbled value" [regsub {(elmore drv/X f1/CLK) \S+} $output {\1 1.2e-12x}] \
      "no end line" [regsub {\nend\s*$} $output {}] \
      "extra line" "$output\nWarning: something"]
  foreach {name edited} $edits {
    check [expr {$edited ne $output}] "ladder OpenSTA output: edit '$name' changed nothing"
    lassign [read_opensta 0 $edited $ladderNets] problems
    check [expr {[llength $problems] > 0}] "ladder OpenSTA output with $name was accepted"
  }
}

set ladderText [read_text [file join $netsFolder ladder.sp]]
set netlistEdits [list \
    "same-net capacitor" [string map {"C2 f2_CLK 0 30f" "C2 f2_CLK f1_CLK 30f"} $ladderText] \
    "unknown suffix" [string map {"R2 f1_CLK f2_CLK 200" "R2 f1_CLK f2_CLK 200x"} $ladderText] \
    "no .ends" [string map {.ends {}} $ladderText] \
    "voltage source" [string map {.ends "Vx f2_CLK drv_X 0\n.ends"} $ladderText]]
foreach {name edited} $netlistEdits {
  check [expr {$edited ne $ladderText}] "ladder netlist: edit '$name' changed nothing"
  lassign [read_netlist $edited] problems
  check [expr {[llength $problems] > 0}] "ladder netlist with $name was accepted"
}
foreach {name edited} [list \
    "loop" [string map {.ends "R3 drv_X f2_CLK 50\n.ends"} $ladderText] \
    "detached node" [string map {.ends "C3 stray 0 1f\n.ends"} $ladderText]] {
  lassign [read_netlist $edited] problems nets
  check [expr {[llength $problems] == 0}] "ladder netlist with $name: [join $problems \n]"
  lassign [resistor_tree [lindex $nets 0]] problems
  check [expr {[llength $problems] > 0}] "ladder netlist with $name was taken for a tree"
}

file delete -force $folder
finish sta_elmore

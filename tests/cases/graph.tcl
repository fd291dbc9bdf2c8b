set sinkPrefix f  ;# sink instances are f1, f2 and so on
set outputs [dict create]

proc usage {} {
  puts stderr "usage: tclsh generate.tcl \[-check\] \[-into FOLDER\]"
  exit 2
}

proc read_arguments {arguments folder} {
  set ::check 0
  set ::target $folder
  for {set k 0} {$k < [llength $arguments]} {incr k} {
    switch -- [lindex $arguments $k] {
      -check { set ::check 1 }
      -into {
        incr k
        if {$k >= [llength $arguments]} { usage }
        set ::target [file normalize [lindex $arguments $k]]
      }
      default { usage }
    }
  }
}

proc fail {message} {
  puts stderr "generate.tcl: $message"
  exit 1
}

# RANDOM NUMBERS
# A 64-bit LCG with Knuth's MMIX constants, so that every host draws the same
# values. Tcl's rand gives no such promise across builds.
proc seed {value} {
  set ::state [expr {$value & 0xFFFFFFFFFFFFFFFF}]
}

proc draw {low high} {
  set ::state [expr {($::state * 6364136223846793005 + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
  return [expr {$low + (($::state >> 33) % ($high - $low + 1))}]
}

# EXACT DECIMALS
# Resistance is held in micro-ohm and capacitance in attofarad, both as
# integers, so that every file and every total is exact. A generator that
# needs finer capacitance raises places(FF) and places(PF) by the same step.
array set places {OHM 6 KOHM 9 FF 3 PF 6}
array set suffix {OHM "" KOHM k FF f PF p}

# integer count of 10^-places units in a plain decimal string
proc units_of {text places} {
  if {![regexp {^([0-9]+)(?:\.([0-9]*))?$} $text -> whole fraction]} {
    fail "bad decimal $text"
  }
  if {[string length $fraction] > $places} {
    fail "$text has more than $places decimals"
  }
  set fraction $fraction[string repeat 0 [expr {$places - [string length $fraction]}]]
  return [expr {[scan $whole %d] * 10**$places + ($places > 0 ? [scan $fraction %d] : 0)}]
}

proc ohm {text} { return [units_of $text 6] }
proc ff {text} { return [units_of $text $::places(FF)] }

# count / 10^places as the shortest plain decimal
proc decimal {count places} {
  set digits [string repeat 0 [expr {max(0, $places + 1 - [string length $count])}]]$count
  set whole [string range $digits 0 end-$places]
  set fraction [string trimright [string range $digits end-[expr {$places - 1}] end] 0]
  if {$fraction eq ""} { return $whole }
  return $whole.$fraction
}

# count * 10^exponent as d.ddde-N, or 0
proc scientific {count exponent} {
  if {$count == 0} { return 0 }
  while {$count % 10 == 0} {
    set count [expr {$count / 10}]
    incr exponent
  }
  set exponent [expr {$exponent + [string length $count] - 1}]
  set mantissa [string index $count 0]
  if {[string length $count] > 1} {
    append mantissa . [string range $count 1 end]
  }
  return ${mantissa}e$exponent
}

# CASE GRAPH
proc new_case {name units start} {
  seed $start
  lassign $units ::resUnit ::capUnit ::timeUnit
  set ::caseName $name
  set ::nameMap 0
  set ::ports {{clk_in I {}}}
  set ::netOrder {}
  set ::sinkCount 0
  set ::driverCount 0
  array unset ::conn
  array unset ::caps
  array unset ::res
  array unset ::nodes
  array unset ::note
  array unset ::hasRes
}

proc new_net {net note} {
  set ::net $net
  lappend ::netOrder $net
  set ::conn($net) {}
  set ::caps($net) {}
  set ::res($net) {}
  set ::nodes($net) {}
  set ::note($net) $note
  set ::hasRes($net) 1
}

proc add_node {net node} {
  if {$node ni $::nodes($net)} {
    lappend ::nodes($net) $node
  }
  return $node
}

# internal node k of the current net
proc n {k} {
  return $::net:$k
}

proc driver {} {
  set name [expr {[incr ::driverCount] == 1 ? "drv" : "drv$::driverCount"}]
  lappend ::conn($::net) [list I $name:X O {} sky130_fd_sc_hd__clkbuf_8]
  return [add_node $::net $name:X]
}

# A sink without load is written without *L and without a Cload line.
proc sink {load} {
  set name $::sinkPrefix[incr ::sinkCount]
  lappend ::conn($::net) [list I $name:CLK I $load sky130_fd_sc_hd__dfrtp_4]
  return [add_node $::net $name:CLK]
}

proc port_sink {name load} {
  lappend ::ports [list $name O $load]
  lappend ::conn($::net) [list P $name O $load {}]
  return [add_node $::net $name]
}

proc resistor {a b micro} {
  if {$micro <= 0} { fail "$::caseName: resistor $a $b is not positive" }
  add_node $::net $a
  add_node $::net $b
  lappend ::res($::net) [list $a $b $micro]
}

proc ground {a value} {
  add_node $::net $a
  lappend ::caps($::net) [list ground $a {} $value]
}

proc same_net {a b value} {
  add_node $::net $a
  add_node $::net $b
  lappend ::caps($::net) [list same $a $b $value]
}

# Coupling to a node of a net that is not in the file. With first set the
# other node is written as node1, as openrcx sometimes does.
proc other_net {a other value {first 0}} {
  add_node $::net $a
  if {$first} {
    lappend ::caps($::net) [list other $other $a $value]
  } else {
    lappend ::caps($::net) [list other $a $other $value]
  }
}

# One coupling capacitor between two nets of the case, listed in both.
proc couple {netA a netB b value firstB} {
  add_node $netA $a
  add_node $netB $b
  lappend ::caps($netA) [list other $a $b $value]
  if {$firstB} {
    lappend ::caps($netB) [list other $a $b $value]
  } else {
    lappend ::caps($netB) [list other $b $a $value]
  }
}

# VALUES
proc r_text {micro} { return [decimal $micro $::places($::resUnit)] }

proc c_text {count} { return [decimal $count $::places($::capUnit)] }

# SPEF NAMES
proc spef_name {name} {
  if {!$::nameMap} { return $name }
  if {[info exists ::mapIndex($name)]} { return "*$::mapIndex($name)" }
  if {[regexp {^(.*):([^:]+)$} $name -> head tail] && [info exists ::mapIndex($head)]} {
    return "*$::mapIndex($head):$tail"
  }
  return $name
}

proc build_name_map {} {
  array unset ::mapIndex
  set entries {}
  if {!$::nameMap} { return $entries }
  set index 0
  foreach net $::netOrder {
    set ::mapIndex($net) [incr index]
    lappend entries "*$index $net"
  }
  foreach net $::netOrder {
    foreach entry $::conn($net) {
      lassign $entry kind pin
      if {$kind ne "I"} { continue }
      set instance [lindex [split $pin :] 0]
      if {![info exists ::mapIndex($instance)]} {
        set ::mapIndex($instance) [incr index]
        lappend entries "*$index $instance"
      }
    }
  }
  return $entries
}

# SPICE NAMES
proc spice_name {name} {
  set name [string map {\\ {} : _ / _ [ {} ] {}} $name]
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

# SPEF WRITER
proc spef_text {} {
  set lines [list "// $::banner"]
  lappend lines {*SPEF "IEEE 1481-1998"} "*DESIGN \"$::caseName\"" {*DATE ""} \
      {*VENDOR "wuwiredelay"} "*PROGRAM \"$::program\"" {*VERSION "1"} \
      {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
      "*T_UNIT 1 $::timeUnit" "*C_UNIT 1 $::capUnit" "*R_UNIT 1 $::resUnit" {*L_UNIT 1 HENRY}

  set entries [build_name_map]
  if {[llength $entries] > 0} {
    lappend lines "" *NAME_MAP {*}$entries
  }

  lappend lines "" *PORTS
  foreach port $::ports {
    lassign $port name direction load
    lappend lines "$name $direction"
  }

  foreach net $::netOrder {
    set total 0
    foreach cap $::caps($net) {
      incr total [lindex $cap 3]
    }
    lappend lines "" "*D_NET [spef_name $net] [c_text $total]" *CONN
    foreach entry $::conn($net) {
      lassign $entry kind pin direction load cell
      set line "*$kind [spef_name $pin] $direction"
      if {$load ne ""} { append line " *L [c_text $load]" }
      if {$cell ne ""} { append line " *D $cell" }
      lappend lines $line
    }
    lappend lines *CAP
    set id 0
    foreach cap $::caps($net) {
      lassign $cap kind a b count
      set line "[incr id] [spef_name $a]"
      if {$kind ne "ground"} { append line " [spef_name $b]" }
      lappend lines "$line [c_text $count]"
    }
    if {$::hasRes($net)} {
      lappend lines *RES
      set id 0
      foreach resistor $::res($net) {
        lassign $resistor a b micro
        lappend lines "[incr id] [spef_name $a] [spef_name $b] [r_text $micro]"
      }
    }
    lappend lines *END
  }
  return [join $lines \n]\n
}

# SPICE WRITER
# the node of a coupling capacitor that belongs to net
proc own_node {net a b} {
  if {$a in $::nodes($net)} { return $a }
  return $b
}

proc spice_text {} {
  set lines [list "* $::banner"]
  set subckts {}
  foreach net $::netOrder {
    set seen {}
    foreach node $::nodes($net) {
      set name [spice_name $node]
      if {$name eq "0" || [dict exists $seen $name]} {
        fail "$::caseName: SPICE node $name of $node is taken"
      }
      dict set seen $name $node
    }
    set subckt [spice_name $net]
    if {$subckt in $subckts} { fail "$::caseName: subcircuit $subckt is taken" }
    lappend subckts $subckt

    if {[lindex $::conn($net) 0 4] ne "sky130_fd_sc_hd__clkbuf_8"} {
      fail "$::caseName: net $net does not begin with its driver"
    }
    set pins {}
    set ports {}
    foreach entry $::conn($net) {
      lappend pins [lindex $entry 1]
      lappend ports [spice_name [lindex $entry 1]]
    }
    lappend lines "" "* pins: [join $pins]" ".subckt $subckt [join $ports] k=1"

    set id 0
    foreach resistor $::res($net) {
      lassign $resistor a b micro
      lappend lines "R[incr id] [spice_name $a] [spice_name $b] [r_text $micro]$::suffix($::resUnit)"
    }

    # A net without *RES is one lumped node, so every other node is tied to
    # the driver by a 0 V source. Left open, its sinks would never switch.
    if {!$::hasRes($net)} {
      set top [lindex $ports 0]
      foreach node $::nodes($net) {
        if {[spice_name $node] ne $top} {
          lappend lines "Vlump_[spice_name $node] [spice_name $node] $top 0"
        }
      }
    }
    set id 0
    foreach cap $::caps($net) {
      lassign $cap kind a b count
      set value [c_text $count]$::suffix($::capUnit)
      switch $kind {
        ground { lappend lines "C[incr id] [spice_name $a] 0 $value" }
        same { lappend lines "C[incr id] [spice_name $a] [spice_name $b] $value" }
        other { lappend lines "C[incr id] [spice_name [own_node $net $a $b]] 0 {k*$value}" }
      }
    }
    foreach entry $::conn($net) {
      lassign $entry kind pin direction load
      if {$load eq ""} { continue }
      set node [spice_name $pin]
      lappend lines "Cload_$node $node 0 [c_text $load]$::suffix($::capUnit)"
    }
    lappend lines .ends
  }
  return [join $lines \n]\n
}

# OUTPUT
proc emit {name text} {
  if {[dict exists $::outputs $name]} { fail "$name written twice" }
  dict set ::outputs $name $text
}

proc write_all {folder} {
  file mkdir $folder
  dict for {name text} $::outputs {
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
  }
}

# Write the outputs into ::target, or with -check compare them with the files
# there, where no other file may match patterns. Exits.
proc finish_outputs {patterns} {
  if {!$::check} {
    write_all $::target
    exit 0
  }

  set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
  set scratch [file join $base [file tail [file dirname $::program]]_generate_[pid]]
  file delete -force $scratch
  write_all $scratch
  set problems {}
  dict for {name text} $::outputs {
    set committed [file join $::target $name]
    if {![file isfile $committed]} {
      lappend problems "$committed is missing"
      continue
    }
    set channel [open [file join $scratch $name]]
    set fresh [read $channel]
    close $channel
    set channel [open $committed]
    set old [read $channel]
    close $channel
    if {$fresh ne $old} {
      set freshLines [split $fresh \n]
      set oldLines [split $old \n]
      for {set k 0} {[lindex $freshLines $k] eq [lindex $oldLines $k]} {incr k} {}
      lappend problems "$committed differs from the generator at line [expr {$k + 1}]"
    }
  }
  foreach path [glob -nocomplain -directory $::target {*}$patterns] {
    if {![dict exists $::outputs [file tail $path]]} {
      lappend problems "$path is not written by the generator"
    }
  }
  file delete -force $scratch
  foreach problem $problems {
    puts stderr "generate.tcl: $problem"
  }
  if {[llength $problems] > 0} {
    puts stderr "generate.tcl: run tclsh $::program to rewrite the cases"
    exit 1
  }
  puts "[dict size $::outputs] files match the generator"
  exit 0
}

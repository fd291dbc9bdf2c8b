set check_name constraint_checks
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc finite {text} {
  return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
                && abs(double($text)) < 1e300}]
}

# LIBERTY READER
# Groups are dicts of type, names, attributes and groups. A complex attribute keeps its list of arguments.
proc liberty_tokens {text} {
  regsub -all {/\*.*?\*/} $text " " text
  regsub -all {\\\r?\n} $text " " text
  return [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
}

proc liberty_token {tokens index} {
  if {$index >= [llength $tokens]} {
    fail "Liberty ends inside a group"
  }
  return [string trim [lindex $tokens $index] "\""]
}

proc liberty_arguments {tokens indexName} {
  upvar 1 $indexName index
  if {[lindex $tokens $index] ne "("} {
    fail "Liberty has '[lindex $tokens $index]' where '(' was expected"
  }
  incr index
  set arguments {}
  while {[set token [lindex $tokens $index]] ne ")"} {
    if {$index >= [llength $tokens]} {
      fail "Liberty ends inside an argument list"
    }
    if {$token ne ","} {
      lappend arguments [string trim $token "\""]
    }
    incr index
  }
  incr index
  return $arguments
}

proc liberty_group {tokens indexName} {
  upvar 1 $indexName index
  set type [liberty_token $tokens $index]
  incr index
  set names [liberty_arguments $tokens index]
  if {[lindex $tokens $index] ne "\{"} {
    fail "Liberty group $type ($names) has no body"
  }
  incr index
  set attributes [dict create]
  set groups {}
  while {1} {
    if {$index >= [llength $tokens]} {
      fail "Liberty ends inside group $type ($names)"
    }
    if {[lindex $tokens $index] eq "\}"} {
      break
    }
    set token [liberty_token $tokens $index]
    set next [lindex $tokens $index+1]
    if {$next eq ":"} {
      dict set attributes $token [liberty_token $tokens [expr {$index + 2}]]
      incr index 3
    } elseif {$next eq "("} {
      set start $index
      incr index
      set arguments [liberty_arguments $tokens index]
      if {[lindex $tokens $index] eq "\{"} {
        set index $start
        lappend groups [liberty_group $tokens index]
        continue
      }
      dict set attributes $token $arguments
    } else {
      fail "cannot read Liberty near '$token $next'"
    }
    if {[lindex $tokens $index] eq ";"} {
      incr index
    }
  }
  incr index
  return [dict create type $type names $names attributes $attributes groups $groups]
}

proc read_liberty_file {path} {
  set channel [open $path]
  set tokens [liberty_tokens [read $channel]]
  close $channel
  set index 0
  set library [liberty_group $tokens index]
  if {[dict get $library type] ne "library" || $index != [llength $tokens]} {
    fail "$path does not hold exactly one library group"
  }
  return $library
}

proc subgroups {group type {name ""}} {
  set found {}
  foreach child [dict get $group groups] {
    if {[dict get $child type] eq $type && ($name eq "" || $name in [dict get $child names])} {
      lappend found $child
    }
  }
  return $found
}

proc attribute {group name} {
  if {![dict exists $group attributes $name]} {
    return ""
  }
  return [dict get $group attributes $name]
}

proc one {groups what} {
  if {[llength $groups] != 1} {
    fail "Liberty has [llength $groups] $what, expected one"
  }
  return [lindex $groups 0]
}

proc numbers {arguments what} {
  set values {}
  foreach field [split [join $arguments ","] ","] {
    set field [string trim $field]
    if {![finite $field]} {
      fail "$what holds '$field', not a finite number"
    }
    lappend values [expr {double($field)}]
  }
  return $values
}

# LIBERTY TABLES
# Linear in each axis and extrapolated from the end intervals, the same as OpenSTA's table lookup.
proc axis_weights {axis value} {
  set last [expr {[llength $axis] - 1}]
  if {$last == 0} {
    return {0 1.0}
  }
  set lower 0
  while {$lower < $last - 1 && $value >= [lindex $axis $lower+1]} {
    incr lower
  }
  set low [lindex $axis $lower]
  set fraction [expr {($value - $low) / ([lindex $axis $lower+1] - $low)}]
  return [list $lower [expr {1.0 - $fraction}] [expr {$lower + 1}] $fraction]
}

# table of a timing group at the transitions in axes, a dict of Liberty variable to value
proc table_value {library timing tableType axes what} {
  set table [one [subgroups $timing $tableType] "$tableType groups in $what"]
  set template [lindex [dict get $table names] 0]
  set lookups {}
  set sizes {}
  if {$template ne "scalar"} {
    set templateGroup [one [subgroups $library lu_table_template $template] "templates named $template"]
    foreach number {1 2 3} {
      set variable [attribute $templateGroup variable_$number]
      if {$variable eq ""} {
        break
      }
      if {![dict exists $axes $variable]} {
        fail "$what $tableType uses variable $variable, which this check cannot set"
      }
      set index [attribute $table index_$number]
      if {$index eq ""} {
        set index [attribute $templateGroup index_$number]
      }
      if {$index eq ""} {
        fail "$what $tableType has no index_$number, nor has template $template"
      }
      set axis [numbers $index "index_$number of $what $tableType"]
      for {set point 1} {$point < [llength $axis]} {incr point} {
        if {[lindex $axis $point] <= [lindex $axis $point-1]} {
          fail "index_$number of $what $tableType does not increase"
        }
      }
      lappend lookups [axis_weights $axis [dict get $axes $variable]]
      lappend sizes [llength $axis]
    }
  }
  if {[llength $sizes] > 2} {
    fail "$what $tableType has [llength $sizes] axes, this check reads at most two"
  }
  set values [numbers [attribute $table values] "values of $what $tableType"]
  set count 1
  foreach size $sizes {
    set count [expr {$count * $size}]
  }
  if {[llength $values] != $count} {
    fail "$what $tableType has [llength $values] values for $count index points"
  }

  # row-major, index_1 by rows
  lappend lookups {0 1.0} {0 1.0}
  lappend sizes 1 1
  set stride [lindex $sizes 1]
  set result 0.0
  foreach {row rowWeight} [lindex $lookups 0] {
    foreach {column columnWeight} [lindex $lookups 1] {
      set value [lindex $values [expr {$row * $stride + $column}]]
      set result [expr {$result + $rowWeight * $columnWeight * $value}]
    }
  }
  return $result
}

proc timing_group {library pin type related} {
  set cell [one [subgroups $library cell sky130_fd_sc_hd__dfrtp_4] "cells sky130_fd_sc_hd__dfrtp_4"]
  set pinGroup [one [subgroups $cell pin $pin] "pins $pin in sky130_fd_sc_hd__dfrtp_4"]
  set found {}
  foreach timing [subgroups $pinGroup timing] {
    if {[attribute $timing timing_type] eq $type && [attribute $timing related_pin] eq $related} {
      lappend found $timing
    }
  }
  return [one $found "$type timing groups on $pin related to $related"]
}

# whether the library holds the table of a check: a timing group and its table
proc has_table {library pin type related tableType} {
  set cell [one [subgroups $library cell sky130_fd_sc_hd__dfrtp_4] "cells sky130_fd_sc_hd__dfrtp_4"]
  set pinGroup [one [subgroups $cell pin $pin] "pins $pin in sky130_fd_sc_hd__dfrtp_4"]
  foreach timing [subgroups $pinGroup timing] {
    if {[attribute $timing timing_type] eq $type && [attribute $timing related_pin] eq $related
        && [llength [subgroups $timing $tableType]] > 0} {
      return 1
    }
  }
  return 0
}

# PENDING LIST
# A table left out of the library must stand in the list named by WWD_PENDING under
# wwd:charz:LIBRARY:sky130_fd_sc_hd__dfrtp_4/CHECK/TABLE.
proc pending_keys {} {
  if {![info exists ::env(WWD_PENDING)]} {
    fail "WWD_PENDING must name the list of unmet figures"
  }
  if {![file isfile $::env(WWD_PENDING)]} {
    fail "no file $::env(WWD_PENDING)"
  }
  set channel [open $::env(WWD_PENDING)]
  set keys {}
  foreach line [split [read $channel] "\n"] {
    set key [lindex [regexp -inline {^\S+} $line] 0]
    if {$key ne "" && [string index $key 0] ne "#"} {
      lappend keys $key
    }
  }
  close $channel
  return $keys
}

proc require_listed {library check tableType what} {
  global pending
  set key "wwd:charz:[lindex [dict get $library names] 0]:sky130_fd_sc_hd__dfrtp_4/$check/$tableType"
  if {$key ni $pending} {
    fail "$what is not in the library and $key is not in $::env(WWD_PENDING)"
  }
}

# Bound between a printed time and its table value, well above the rounding of six printed digits and of OpenSTA's single precision.
set tolerance 1e-4

proc compare {printed table what} {
  global tolerance
  if {abs($printed - $table) > $tolerance} {
    fail [format "%s is %.6f ns in OpenSTA and %.6f ns in the Liberty table, more than %g ns apart" \
              $what $printed $table $tolerance]
  }
}

# transition of a pin, which must be the same on early and late paths
proc pin_slew {pin edge} {
  set late [get_property [get_pins $pin] slew_max_$edge]
  set early [get_property [get_pins $pin] slew_min_$edge]
  if {![finite $late] || ![finite $early]} {
    fail "$pin $edge slew reads '$late' late and '$early' early"
  }
  if {$late != $early} {
    fail "$pin $edge slew is $late late and $early early, so no single table point applies"
  }
  return $late
}

# OPENSTA REPORTS
proc edge_word {edge} {
  return [dict get {rise rising fall falling} $edge]
}

# library times that OpenSTA prints for one check path, in ns
proc library_times {kind pathDelay edge pin} {
  set text [captured {report_checks -path_delay $pathDelay -${edge}_to $pin -digits 6}]
  set times {}
  foreach line [split $text "\n"] {
    if {![regexp {library \S+ time} $line]} {
      continue
    }
    if {![regexp {^\s*(\S+)\s+(\S+)\s+library (\S+) time$} $line -> time required found]
        || ![finite $time] || ![finite $required]} {
      fail "cannot parse report line: $line"
    }
    if {$found ne $kind} {
      fail "the $pathDelay path to $pin [edge_word $edge] shows library $found time, expected $kind"
    }
    lappend times $time
  }
  return $times
}

proc library_time {kind pathDelay edge pin} {
  set times [library_times $kind $pathDelay $edge $pin]
  if {[llength $times] != 1} {
    fail "no $kind check on $pin [edge_word $edge] ([llength $times] library $kind times reported)"
  }
  return [lindex $times 0]
}

# required min pulse widths as a dict of {pin high|low} to width in ns
proc pulse_widths {} {
  set found [dict create]
  foreach line [split [captured {report_check_types -min_pulse_width -max_count 100 -digits 6}] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Required\s+Actual$} $line]
        || [regexp {^Pin\s+Width\s+Width\s+Slack$} $line]} {
      continue
    }
    if {![regexp {^(\S+) \((high|low)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line -> pin sense required actual slack]
        || ![finite $required] || ![finite $actual] || ![finite $slack]} {
      fail "cannot parse report line: $line"
    }
    if {[dict exists $found [list $pin $sense]]} {
      fail "more than one min pulse width row for $pin ($sense)"
    }
    dict set found [list $pin $sense] $required
  }
  return $found
}

# DESIGN
# Every input has a 0.2 ns transition so that the data slew lies inside the usual constraint index.
set liberty [load_design]
captured {
  set_input_delay 1.0 -clock clk [get_ports {d reset_b}]
  set_input_transition 0.2 [all_inputs]
  set_propagated_clock [all_clocks]
}
set library [read_liberty_file $liberty]
set pending [pending_keys]
set clockSlew [pin_slew flop/CLK rise]
set leftOut 0

# SETUP, HOLD, RECOVERY AND REMOVAL
# OpenSTA prints setup and recovery as subtracted from the capture edge, hence the sign.
# A table left out must be listed, and OpenSTA must then report no such check.
set checks {
  setup    max D       rise setup_rising    -1 D_setup_rise
  setup    max D       fall setup_rising    -1 D_setup_fall
  hold     min D       rise hold_rising      1 D_hold_rise
  hold     min D       fall hold_rising      1 D_hold_fall
  recovery max RESET_B rise recovery_rising -1 RESET_B_recovery
  removal  min RESET_B rise removal_rising   1 RESET_B_removal
}
foreach {kind pathDelay pin edge type sign name} $checks {
  if {![has_table $library $pin $type CLK ${edge}_constraint]} {
    require_listed $library $name ${edge}_constraint "$kind of flop/$pin [edge_word $edge]"
    set times [library_times $kind $pathDelay $edge flop/$pin]
    if {[llength $times] != 0} {
      fail "$kind of flop/$pin [edge_word $edge] is left out of the library, yet OpenSTA reports a library $kind time"
    }
    incr leftOut
    continue
  }
  set time [library_time $kind $pathDelay $edge flop/$pin]
  set axes [dict create related_pin_transition $clockSlew \
                constrained_pin_transition [pin_slew flop/$pin $edge]]
  set table [table_value $library [timing_group $library $pin $type CLK] ${edge}_constraint $axes "$pin $type"]
  compare [expr {$sign * $time}] $table "$kind of flop/$pin [edge_word $edge]"
}

# MIN PULSE WIDTH
# OpenSTA checks pulse width only on pins that a clock reaches, so reset_b carries a clock of its own here.
captured {
  create_clock -name reset -period 20 -waveform {0 10} [get_ports reset_b]
  set_propagated_clock [all_clocks]
}
set widths [pulse_widths]
set pulses {
  CLK     high rise CLK_pulse_high
  CLK     low  fall CLK_pulse_low
  RESET_B low  fall RESET_B_pulse_low
}
foreach {pin sense edge name} $pulses {
  if {![has_table $library $pin min_pulse_width $pin ${edge}_constraint]} {
    require_listed $library $name ${edge}_constraint "min pulse width of flop/$pin ($sense)"
    if {[dict exists $widths [list flop/$pin $sense]]} {
      fail "min pulse width of flop/$pin ($sense) is left out of the library, yet OpenSTA reports one"
    }
    incr leftOut
    continue
  }
  if {![dict exists $widths [list flop/$pin $sense]]} {
    fail "no min pulse width check on flop/$pin ($sense)"
  }
  set axes [dict create related_pin_transition [pin_slew flop/$pin $edge]]
  set table [table_value $library [timing_group $library $pin min_pulse_width $pin] ${edge}_constraint $axes \
                 "$pin min_pulse_width"]
  compare [dict get $widths [list flop/$pin $sense]] $table "min pulse width of flop/$pin ($sense)"
}

set written [expr {[llength $checks] / 7 + [llength $pulses] / 4 - $leftOut}]
if {$written == 0} {
  fail "$liberty holds no timing check of sky130_fd_sc_hd__dfrtp_4 to compare"
}
puts "constraint_checks: $written timing checks in OpenSTA match the tables of $liberty, and $leftOut left out\
of it are listed in $::env(WWD_PENDING) and absent from OpenSTA's reports"
exit 0

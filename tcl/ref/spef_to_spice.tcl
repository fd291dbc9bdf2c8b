proc usage {} {
  puts stderr "usage: tclsh spef_to_spice.tcl \[-coupling_factor K\] \[-nets NET,NET\] \[-totals\] \[-out FILE\] SPEF"
  exit 2
}

proc fail {message} {
  puts stderr "spef_to_spice.tcl: $message"
  exit 1
}

proc fail_at {message} {
  fail "$::spefFile:$::lineNumber: $message"
}

# ARGUMENTS
set factor 1
set selected {}
set totals 0
set outFile ""
set spefFile ""
for {set k 0} {$k < [llength $argv]} {incr k} {
  set argument [lindex $argv $k]
  switch -- $argument {
    -coupling_factor - -nets - -out {
      incr k
      if {$k >= [llength $argv]} { usage }
      set value [lindex $argv $k]
      switch -- $argument {
        -coupling_factor {
          if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
            fail "-coupling_factor $value is not a plain non-negative decimal"
          }
          set factor $value
        }
        -nets {
          set selected [split $value ,]
          if {"" in $selected} { fail "-nets $value names an empty net" }
        }
        -out { set outFile $value }
      }
    }
    -totals { set totals 1 }
    default {
      if {[string index $argument 0] eq "-" || $spefFile ne ""} { usage }
      set spefFile $argument
    }
  }
}
if {$spefFile eq ""} { usage }

# EXACT NUMBERS
# A value is held as {mantissa exponent}, an integer times a power of ten, so
# that sums and unit scaling never round.
proc exact {text what} {
  if {[regexp -nocase {^[+-]?(inf|infinity|nan)$} $text]} {
    fail_at "$what value $text is not finite"
  }
  if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $text -> sign whole fraction power]
      || "$whole$fraction" eq ""} {
    fail_at "$what value $text is not a number"
  }
  set digits [string trimleft $whole$fraction 0]
  if {$digits eq ""} { return {0 0} }
  if {$sign eq "-"} {
    fail_at "$what value $text is negative"
  }
  set exponent [expr {($power eq "" ? 0 : [scan $power %d]) - [string length $fraction]}]
  set magnitude [expr {$exponent + [string length $digits]}]
  if {$magnitude > 309 || [expr {double("${digits}e$exponent")}] > 1.7976931348623157e308} {
    fail_at "$what value $text is not finite"
  }
  if {$magnitude < -300} {
    fail_at "$what value $text is too small to convert"
  }
  return [list $digits $exponent]
}

proc exact_add {a b} {
  lassign $a mantissaA exponentA
  lassign $b mantissaB exponentB
  set low [expr {min($exponentA, $exponentB)}]
  return [list [expr {$mantissaA * 10**($exponentA - $low) + $mantissaB * 10**($exponentB - $low)}] $low]
}

proc exact_times {a b} {
  return [list [expr {[lindex $a 0] * [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc plain {value} {
  lassign $value mantissa exponent
  if {$exponent >= 0} {
    return [expr {$mantissa * 10**$exponent}]
  }
  set places [expr {-$exponent}]
  set digits [string repeat 0 [expr {max(0, $places + 1 - [string length $mantissa])}]]$mantissa
  set fraction [string trimright [string range $digits end-[expr {$places - 1}] end] 0]
  set whole [string range $digits 0 end-$places]
  if {$fraction eq ""} { return $whole }
  return $whole.$fraction
}

proc scientific {value} {
  lassign $value mantissa exponent
  if {$mantissa == 0} { return 0 }
  while {$mantissa % 10 == 0} {
    set mantissa [expr {$mantissa / 10}]
    incr exponent
  }
  set exponent [expr {$exponent + [string length $mantissa] - 1}]
  set text [string index $mantissa 0]
  if {[string length $mantissa] > 1} {
    append text . [string range $mantissa 1 end]
  }
  return ${text}e$exponent
}

# UNITS
# scale to ohm or farad, and the SPICE suffix of a unit multiplier of one
set unitTable {
  T_UNIT {PS {-12 {}} NS {-9 {}}}
  C_UNIT {FF {-15 f} PF {-12 p}}
  R_UNIT {OHM {0 {}} KOHM {3 k}}
  L_UNIT {HENRY {0 {}} MH {-3 {}} UH {-6 {}}}
}

proc read_unit {keyword tokens} {
  if {[llength $tokens] != 3} { fail_at "garbled *$keyword line" }
  set multiplier [exact [lindex $tokens 1] "*$keyword"]
  if {[lindex $multiplier 0] == 0} { fail_at "*$keyword multiplier is zero" }
  set name [string toupper [lindex $tokens 2]]
  if {![dict exists $::unitTable $keyword $name]} {
    fail_at "unknown unit [lindex $tokens 2] in *$keyword"
  }
  lassign [dict get $::unitTable $keyword $name] power suffix
  dict set ::units $keyword [list $multiplier $power $suffix [lindex $tokens 1]]
}

# SPICE text of a value in the unit of keyword: the SPEF text with the unit's
# suffix when that is exact, else the plain decimal of the scaled value
proc spice_value {text value keyword} {
  lassign [dict get $::units $keyword] multiplier power suffix
  if {$multiplier eq {1 0} && [regexp {^[0-9]+(\.[0-9]+)?$} $text]} {
    return $text$suffix
  }
  return [plain [exact_times $value $multiplier]]$suffix
}

proc si_value {value keyword} {
  lassign [dict get $::units $keyword] multiplier power
  return [exact_times [exact_times $value $multiplier] [list 1 $power]]
}

# NAMES
proc expand {name} {
  if {[regexp {^\*([0-9]+)(.*)$} $name -> index rest]} {
    if {![dict exists $::nameMap $index]} {
      fail_at "*$index is not in the name map"
    }
    if {$rest ne "" && [string index $rest 0] ne $::delimiter} {
      fail_at "garbled name $name"
    }
    return [dict get $::nameMap $index]$rest
  }
  if {[string index $name 0] eq "*"} { fail_at "garbled name $name" }
  return $name
}

proc spice_name {name} {
  set name [string map {\\ {} : _ / _ [ {} ] {}} $name]
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

# a node of the current net: one of its pins or NET<delimiter>index
proc own {node} {
  global net
  if {[dict exists $net pins $node]} { return 1 }
  set prefix [dict get $net name]$::delimiter
  return [expr {[string first $prefix $node] == 0
                && [regexp {^[0-9]+$} [string range $node [string length $prefix] end]]}]
}

proc take_id {text section} {
  global net
  if {![regexp {^[0-9]+$} $text]} { fail_at "garbled $section id $text" }
  if {[dict exists $net ids $section $text]} { fail_at "$section id $text is used twice" }
  dict set net ids $section $text 1
}

proc add_node {node} {
  global net
  dict set net nodes $node 1
}

# READER
if {![file isfile $spefFile]} { fail "no file $spefFile" }
if {[catch {open $spefFile} channel]} { fail $channel }
set lines [split [read $channel] \n]
close $channel
if {[lindex $lines end] eq ""} {
  set lines [lrange $lines 0 end-1]
}

set units [dict create]
set nameMap [dict create]
set delimiter :
set nets {}
set netNames [dict create]
set state header
set net {}
set seenSpef 0
set lineNumber 0
foreach text $lines {
  incr lineNumber
  regsub {//.*$} $text {} text
  set tokens [regexp -all -inline {\S+} $text]
  if {[llength $tokens] == 0} { continue }
  set head [lindex $tokens 0]
  if {!$seenSpef} {
    if {$head ne "*SPEF"} { fail_at "not a SPEF file, *SPEF must come first" }
    set seenSpef 1
    continue
  }

  # KEYWORDS
  if {[regexp {^\*[A-Z_]+$} $head] && !($state eq "conn" && $head in {*I *P *N})} {
    set keyword [string range $head 1 end]
    if {$state in {conn cap res netTop} && $keyword ni {CONN CAP RES END}} {
      if {$keyword eq "INDUC"} { fail_at "*INDUC sections are not supported" }
      if {$keyword eq "D_NET"} { fail_at "*D_NET inside net [dict get $net name], which has no *END" }
      fail_at "garbled line in net [dict get $net name]"
    }
    switch -- $keyword {
      DESIGN - DATE - VENDOR - PROGRAM - VERSION - DESIGN_FLOW {
        if {$state ne "header"} { fail_at "*$keyword after the header" }
      }
      DIVIDER - DELIMITER {
        if {$state ne "header" || [llength $tokens] != 2 || [string length [lindex $tokens 1]] != 1} {
          fail_at "garbled *$keyword line"
        }
        if {$keyword eq "DELIMITER"} { set delimiter [lindex $tokens 1] }
      }
      BUS_DELIMITER {
        if {$state ne "header" || [llength $tokens] ni {2 3}} { fail_at "garbled *BUS_DELIMITER line" }
      }
      T_UNIT - C_UNIT - R_UNIT - L_UNIT {
        if {$state ne "header"} { fail_at "*$keyword after the header" }
        read_unit $keyword $tokens
      }
      NAME_MAP - PORTS - POWER_NETS - GROUND_NETS {
        if {$state ni {header nameMap ports}} { fail_at "*$keyword among the nets" }
        if {[llength $tokens] > 1 && $keyword ni {POWER_NETS GROUND_NETS}} {
          fail_at "garbled *$keyword line"
        }
        set state [dict get {NAME_MAP nameMap PORTS ports POWER_NETS header GROUND_NETS header} $keyword]
      }
      D_NET {
        if {[llength $tokens] ni {3 5} || ([llength $tokens] == 5 && [lindex $tokens 3] ne "*V")} {
          fail_at "garbled *D_NET line"
        }
        foreach keyword {C_UNIT R_UNIT} {
          if {![dict exists $units $keyword]} { fail_at "no *$keyword before the first net" }
        }
        set name [expand [lindex $tokens 1]]
        if {[dict exists $netNames $name]} { fail_at "net $name is given twice" }
        dict set netNames $name 1
        set net [dict create name $name line $lineNumber dnet [si_value [exact [lindex $tokens 2] "*D_NET"] C_UNIT] \
                     pins {} drivers {} conn 0 res {} caps {} nodes {} ids {} hasRes 0]
        set state netTop
      }
      CONN - CAP - RES {
        if {$state ni {netTop conn cap res}} { fail_at "*$keyword outside a net" }
        if {[llength $tokens] != 1} { fail_at "garbled *$keyword line" }
        if {$keyword ne "CONN" && ![dict get $net conn]} { fail_at "*$keyword before *CONN" }
        if {$keyword eq "CONN"} { dict set net conn 1 }
        if {$keyword eq "RES"} { dict set net hasRes 1 }
        set state [string tolower $keyword]
      }
      END {
        if {$state ni {netTop conn cap res}} { fail_at "*END outside a net" }
        if {[llength $tokens] != 1} { fail_at "garbled *END line" }
        if {![dict get $net conn]} { fail_at "net [dict get $net name] has no *CONN" }

        # Only the nets to convert need one driver, so that a design's
        # undriven or multi-driven nets do not stop a clock net.
        if {[llength $selected] == 0 || [dict get $net name] in $selected} {
          set drivers [dict get $net drivers]
          if {[llength $drivers] != 1} {
            fail_at "net [dict get $net name] has [llength $drivers] drivers, one is needed"
          }
          lappend nets $net
        }
        set state nets
      }
      R_NET - D_PNET - R_PNET - DEFINE - PDEFINE - PHYSICAL_PORTS - INDUC {
        fail_at "*$keyword is not supported"
      }
      default { fail_at "unknown keyword *$keyword" }
    }
    continue
  }

  # SECTION LINES
  switch -- $state {
    nameMap {
      if {[llength $tokens] != 2 || ![regexp {^\*([0-9]+)$} $head -> index]} {
        fail_at "garbled *NAME_MAP line"
      }
      if {[dict exists $nameMap $index]} { fail_at "*$index is mapped twice" }
      dict set nameMap $index [lindex $tokens 1]
    }
    ports {
      if {[llength $tokens] < 2 || [lindex $tokens 1] ni {I O B}} { fail_at "garbled *PORTS line" }
      expand $head
    }
    conn {
      if {$head eq "*N"} {
        if {[llength $tokens] != 5 || [lindex $tokens 2] ne "*C"} { fail_at "garbled *N line" }
        foreach coordinate [lrange $tokens 3 4] {
          if {![string is double -strict $coordinate]} { fail_at "garbled *N line" }
        }
        continue
      }
      if {$head ni {*I *P} || [llength $tokens] < 3} { fail_at "garbled *CONN line" }
      set pin [expand [lindex $tokens 1]]
      set direction [lindex $tokens 2]
      if {$direction ni {I O B}} { fail_at "garbled direction $direction of $pin" }
      if {$head eq "*I" && [string first $delimiter $pin] < 1} { fail_at "pin $pin has no instance" }
      if {[dict exists $net pins $pin]} { fail_at "pin $pin is given twice" }
      set rest [lrange $tokens 3 end]
      while {[llength $rest] > 0} {
        set attribute [lindex $rest 0]
        if {![dict exists {*C 2 *L 1 *S 2 *D 1} $attribute]
            || [llength $rest] <= [dict get {*C 2 *L 1 *S 2 *D 1} $attribute]} {
          fail_at "garbled attribute $attribute of $pin"
        }
        set count [dict get {*C 2 *L 1 *S 2 *D 1} $attribute]
        if {$attribute in {*L *S}} {
          foreach value [lrange $rest 1 $count] { exact $value "$attribute" }
        }
        set rest [lrange $rest [expr {$count + 1}] end]
      }
      dict set net pins $pin $direction
      add_node $pin
      if {($head eq "*I" && $direction eq "O") || ($head eq "*P" && $direction eq "I")} {
        dict lappend net drivers $pin
      }
    }
    cap {
      if {[llength $tokens] ni {3 4}} { fail_at "garbled *CAP line" }
      take_id $head CAP
      set value [exact [lindex $tokens end] "capacitance"]
      set first [expand [lindex $tokens 1]]
      if {[llength $tokens] == 3} {
        if {![own $first]} { fail_at "ground capacitor $head is on $first, not a node of [dict get $net name]" }
        add_node $first
        dict lappend net caps [list $head ground $first {} [lindex $tokens end] $value]
        continue
      }
      set second [expand [lindex $tokens 2]]
      if {$first eq $second} { fail_at "capacitor $head joins $first to itself" }
      set ownFirst [own $first]
      set ownSecond [own $second]
      if {$ownFirst && $ownSecond} {
        add_node $first
        add_node $second
        dict lappend net caps [list $head same $first $second [lindex $tokens end] $value]
      } elseif {$ownFirst || $ownSecond} {
        set node [expr {$ownFirst ? $first : $second}]
        add_node $node
        dict lappend net caps [list $head other $node {} [lindex $tokens end] $value]
      } else {
        fail_at "capacitor $head touches no node of [dict get $net name]"
      }
    }
    res {
      if {[llength $tokens] != 4} { fail_at "garbled *RES line" }
      take_id $head RES
      set value [exact [lindex $tokens 3] "resistance"]
      if {[lindex $value 0] == 0} {
        fail_at "resistor $head is zero ohm, which ngspice replaces by 1e-12 ohm"
      }
      set first [expand [lindex $tokens 1]]
      set second [expand [lindex $tokens 2]]
      foreach node [list $first $second] {
        if {![own $node]} { fail_at "resistor $head reaches $node, not a node of [dict get $net name]" }
        add_node $node
      }
      if {$first eq $second} { fail_at "resistor $head joins $first to itself" }
      dict lappend net res [list $head $first $second [lindex $tokens 3] $value]
    }
    default { fail_at "garbled line" }
  }
}
if {$state in {netTop conn cap res}} {
  fail_at "file ends inside net [dict get $net name], which has no *END"
}
if {!$seenSpef} { fail "$spefFile: file is empty" }
if {[dict size $netNames] == 0} { fail "$spefFile: no *D_NET in the file" }
foreach name $selected {
  if {![dict exists $netNames $name]} { fail "$spefFile has no net $name" }
}

# TOTALS
if {$totals} {
  set output [list "net resistance_ohm ground_f coupling_f same_net_f pins nodes d_net_f"]
  foreach net $nets {
    set sums [dict create resistance {0 0} ground {0 0} other {0 0} same {0 0}]
    foreach resistor [dict get $net res] {
      dict set sums resistance [exact_add [dict get $sums resistance] [si_value [lindex $resistor 4] R_UNIT]]
    }
    foreach cap [dict get $net caps] {
      set kind [lindex $cap 1]
      dict set sums $kind [exact_add [dict get $sums $kind] [si_value [lindex $cap 5] C_UNIT]]
    }
    lappend output [join [list [dict get $net name] [plain [dict get $sums resistance]] \
        [scientific [dict get $sums ground]] [scientific [dict get $sums other]] \
        [scientific [dict get $sums same]] [dict size [dict get $net pins]] \
        [dict size [dict get $net nodes]] [scientific [dict get $net dnet]]]]
  }
  set text [join $output \n]\n
} else {

  # NETLIST
  set output [list "* converted from [file tail $spefFile] by tcl/ref/spef_to_spice.tcl"]
  set subckts {}
  foreach net $nets {
    set name [dict get $net name]
    set where "$spefFile:[dict get $net line]: net $name"
    set seen [dict create]
    foreach node [dict keys [dict get $net nodes]] {
      set mapped [spice_name $node]
      if {$mapped eq "" || $mapped eq "0"} { fail "$where: node $node maps to SPICE node '$mapped'" }
      if {[dict exists $seen $mapped]} {
        fail "$where: nodes [dict get $seen $mapped] and $node both map to SPICE node $mapped"
      }
      dict set seen $mapped $node
    }
    set subckt [spice_name $name]
    if {$subckt in $subckts} { fail "$where: subcircuit name $subckt is taken by another net" }
    lappend subckts $subckt

    set driver [lindex [dict get $net drivers] 0]
    set pins [list $driver]
    foreach pin [dict keys [dict get $net pins]] {
      if {$pin ne $driver} { lappend pins $pin }
    }
    set ports {}
    foreach pin $pins { lappend ports [spice_name $pin] }
    lappend output "" "* pins: [join $pins]" ".subckt $subckt [join $ports] k=$factor"
    foreach resistor [dict get $net res] {
      lassign $resistor id first second text value
      lappend output "R$id [spice_name $first] [spice_name $second] [spice_value $text $value R_UNIT]"
    }

    # A net without *RES is one lumped node, so every other node is tied to
    # the driver by a 0 V source. Left open, its sinks would never switch.
    if {![dict get $net hasRes]} {
      foreach node [dict keys [dict get $net nodes]] {
        if {$node ne $driver} {
          lappend output "Vlump_[spice_name $node] [spice_name $node] [spice_name $driver] 0"
        }
      }
    }
    foreach cap [dict get $net caps] {
      lassign $cap id kind first second text value
      set value [spice_value $text $value C_UNIT]
      switch $kind {
        ground { lappend output "C$id [spice_name $first] 0 $value" }
        same { lappend output "C$id [spice_name $first] [spice_name $second] $value" }
        other { lappend output "C$id [spice_name $first] 0 {k*$value}" }
      }
    }
    lappend output .ends
  }
  set text [join $output \n]\n
}

if {$outFile eq ""} {
  puts -nonewline $text
} else {
  if {[catch {open $outFile w} channel]} { fail $channel }
  puts -nonewline $channel $text
  close $channel
}

# tclsh tcl/bench/prima_tables.tcl PRIMA_TSV AWE_TSV RUN OUT_RST
# Writes the per-case and per-sink PRIMA tables of doc/prima.rst from the
# bench's prima.tsv, with AWE's errors from awe.tsv of the same run beside
# them. RUN names the run that wrote both.
if {[llength $argv] != 4} {
  puts stderr "usage: tclsh tcl/bench/prima_tables.tcl PRIMA_TSV AWE_TSV RUN OUT_RST"
  exit 2
}
lassign $argv primaSource aweSource run target

proc fail {message} {
  puts stderr "prima_tables: $message"
  exit 1
}

# A finite decimal number. Tcl's own test also takes nan, inf, hex and
# surrounding blanks, which the bench never writes.
proc number {value} {
  if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { return 0 }
  return [expr {![catch {expr {double($value)}}]}]
}

proc order {value} { regexp {^[1-8]$} $value }

# READ
# rows of one table as dicts, keyed by folder, case, net, pin and edge
proc readTable {source expected check} {
  if {[catch {open $source} channel]} { fail $channel }
  set lines [split [string trimright [read $channel] \n] \n]
  close $channel
  set header [split [lindex $lines 0] \t]
  if {[join $header " "] ne [join $expected " "]} { fail "$source: header is not the bench's table" }
  set rows {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line \t]
    if {[llength $fields] != [llength $header]} { fail "$source line $number: [llength $fields] fields" }
    set row {}
    foreach name $header value $fields { dict set row $name $value }
    if {[dict get $row edge] ni {rise fall}} { fail "$source line $number: edge '[dict get $row edge]'" }
    if {[dict get $row path] ni {tree mesh}} { fail "$source line $number: path '[dict get $row path]'" }
    foreach figure {delay slew} {
      set error [dict get $row ${figure}_error_ps]
      set share [dict get $row ${figure}_share]
      if {!($error eq "none" && $share eq "inf") && !([number $error] && [number $share] && $share >= 0)} {
        fail "$source line $number: $figure error '$error' share '$share'"
      }
    }
    set problem [{*}$check $row]
    if {$problem ne ""} { fail "$source line $number: $problem" }
    set key [dict values [dict filter $row key folder case net pin edge]]
    if {[dict exists $rows $key]} { fail "$source line $number: second line of [join $key " "]" }
    dict set rows $key $row
  }
  if {![dict size $rows]} { fail "$source holds no sink" }
  return $rows
}

proc primaProblem {row} {
  dict with row {}
  if {![order $reached]} { return "reached '$reached'" }
  if {![number $passivity_ratio] || $passivity_ratio < 0} { return "passivity_ratio '$passivity_ratio'" }
  if {$order eq "none"} {
    set expected [list - - - - none inf none inf]
    set found [list $converged $passive_orders $moment_error $sink_moment_error \
                 $delay_error_ps $delay_share $slew_error_ps $slew_share]
    if {$found ne $expected} { return "order none with [join $found " "]" }
    return ""
  }
  if {![order $order] || $order > $reached} { return "order '$order' of $reached reached" }
  if {$converged ni {yes no}} { return "converged '$converged'" }
  set passive [split $passive_orders ,]
  foreach value $passive {
    if {![order $value] || $value > $reached} { return "passive_orders '$passive_orders'" }
  }
  if {$passive ne [lsort -integer -unique $passive] || $order ni $passive} {
    return "order $order with passive_orders '$passive_orders'"
  }
  foreach name {moment_error sink_moment_error delay_error_ps delay_share slew_error_ps slew_share} {
    set value [set $name]
    if {![number $value] || ($name ni {delay_error_ps slew_error_ps} && $value < 0)} { return "$name '$value'" }
  }
  return ""
}

set primaRows [readTable $primaSource {folder case net pin edge path reached order converged passive_orders
  passivity_ratio moment_error sink_moment_error delay_error_ps delay_share slew_error_ps slew_share} \
                 {apply {row { primaProblem $row }}}]
set aweRows [readTable $aweSource {folder case net pin edge path ill_conditioned candidates order delay_error_ps
  delay_share slew_error_ps slew_share q1_delay_error_ps q1_delay_share q1_slew_error_ps q1_slew_share
  moment_error} {apply {row { return "" }}}]

# SAME SINKS
foreach {one other oneSource otherSource} [list $primaRows $aweRows $primaSource $aweSource \
                                             $aweRows $primaRows $aweSource $primaSource] {
  dict for {key row} $one {
    if {![dict exists $other $key]} { fail "[join $key " "] is in $oneSource and not in $otherSource" }
  }
}
dict for {key row} $primaRows {
  set awePath [dict get $aweRows $key path]
  if {[dict get $row path] ne $awePath} {
    fail "[join $key " "] is on a [dict get $row path] path in $primaSource and a $awePath path in $aweSource"
  }
}

# WORST
proc share {value} { expr {$value eq "inf" ? 1e300 : $value} }

# Worst of two items {error share} by share. An equal share goes to the
# greater error, then the greater text, so that the table does not depend on
# the order of the lines.
proc worse {a b} {
  lassign $a errorA shareA
  lassign $b errorB shareB
  if {[share $shareB] != [share $shareA]} { return [expr {[share $shareB] > [share $shareA] ? $b : $a}] }
  if {[number $errorA] && [number $errorB] && abs($errorB) != abs($errorA)} {
    return [expr {abs($errorB) > abs($errorA) ? $b : $a}]
  }
  return [expr {[string compare $b $a] > 0 ? $b : $a}]
}

# greater of two numbers as written, "-" for none
proc greater {a b} {
  if {$a eq "-"} { return $b }
  if {$b eq "-" || $a > $b} { return $a }
  if {$b > $a} { return $b }
  return [expr {[string compare $b $a] > 0 ? $b : $a}]
}

proc item {row figure} { list [dict get $row ${figure}_error_ps] [dict get $row ${figure}_share] }

# Numbers are shown as the bench wrote them, because rounding could put a
# share or ratio just above its limit of 1 at 1.
proc shown {item} {
  lassign $item error share
  if {$share eq "inf"} { return "no model" }
  return "$error ($share)"
}

proc counts {values} {
  set tally {}
  foreach value [lsort -dictionary $values] { dict incr tally $value }
  set text {}
  dict for {value count} $tally { lappend text "$value: $count" }
  return [join $text ", "]
}

proc cells {args} {
  set text {}
  foreach value $args { lappend text "\"[string map {\" \"\"} $value]\"" }
  return "   [join $text ", "]\n"
}

# PER CASE
set cases {}
dict for {key row} $primaRows {
  lassign $key folder case net pin
  set name [list $folder $case $net]
  if {![dict exists $cases $name]} {
    dict set cases $name [dict create sinks {} orders {} reached {} ratio - moment - \
                            delay {- -1} slew {- -1} aweDelay {- -1} aweSlew {- -1}]
  }
  set entry [dict get $cases $name]
  set awe [dict get $aweRows $key]
  if {$pin ni [dict get $entry sinks]} { dict lappend entry sinks $pin }
  dict lappend entry orders [dict get $row order]
  dict lappend entry reached [dict get $row reached]
  dict set entry ratio [greater [dict get $entry ratio] [dict get $row passivity_ratio]]
  dict set entry moment [greater [dict get $entry moment] [dict get $row moment_error]]
  foreach figure {delay slew} {
    dict set entry $figure [worse [dict get $entry $figure] [item $row $figure]]
    set aweFigure awe[string totitle $figure]
    dict set entry $aweFigure [worse [dict get $entry $aweFigure] [item $awe $figure]]
  }
  dict set cases $name $entry
}

set out ".. generated by tcl/bench/prima_tables.tcl from the wires bench's prima.tsv and awe.tsv of $run, do not edit\n\n"
append out "Per case\n--------\n\n"
append out ".. csv-table::\n   :header: \"Case\", \"Net\", \"Sinks\", \"Chosen order: count\", \"Reached order: count\",\
 \"Worst passivity ratio\", \"Worst moment error\", \"Worst delay error, ps (share)\",\
 \"Worst slew error, ps (share)\", \"AWE worst delay error, ps (share)\", \"AWE worst slew error, ps (share)\"\n\n"
dict for {name entry} $cases {
  lassign $name folder case net
  append out [cells [file tail $folder]/$case $net [llength [dict get $entry sinks]] \
                [counts [dict get $entry orders]] [counts [dict get $entry reached]] [dict get $entry ratio] \
                [dict get $entry moment] [shown [dict get $entry delay]] [shown [dict get $entry slew]] \
                [shown [dict get $entry aweDelay]] [shown [dict get $entry aweSlew]]]
}

# PER SINK
# one row a sink: the order of each edge, and the worse edge of each figure
set sinks {}
dict for {key row} $primaRows {
  set name [lrange $key 0 3]
  if {![dict exists $sinks $name]} {
    dict set sinks $name [dict create path [dict get $row path] order {rise - fall -} reached {rise - fall -} \
                            converged {rise - fall -} ratio - delay {- -1} slew {- -1} aweDelay {- -1} aweSlew {- -1}]
  }
  set entry [dict get $sinks $name]
  set awe [dict get $aweRows $key]
  set edge [dict get $row edge]
  if {[dict get $entry path] ne [dict get $row path]} { fail "[join $name " "] is on both paths in $primaSource" }
  foreach field {order reached converged} { dict set entry $field $edge [dict get $row $field] }
  dict set entry ratio [greater [dict get $entry ratio] [dict get $row passivity_ratio]]
  foreach figure {delay slew} {
    dict set entry $figure [worse [dict get $entry $figure] [item $row $figure]]
    set aweFigure awe[string totitle $figure]
    dict set entry $aweFigure [worse [dict get $entry $aweFigure] [item $awe $figure]]
  }
  dict set sinks $name $entry
}

proc edges {pair} { return "[dict get $pair rise]/[dict get $pair fall]" }

append out "\nPer sink\n--------\n\n"
append out ".. csv-table::\n   :header: \"Case\", \"Net\", \"Sink\", \"Path\", \"Order, rise/fall\",\
 \"Reached order, rise/fall\", \"Converged, rise/fall\", \"Passivity ratio\", \"Delay error, ps (share)\",\
 \"Slew error, ps (share)\", \"AWE delay error, ps (share)\", \"AWE slew error, ps (share)\"\n\n"
dict for {name entry} $sinks {
  lassign $name folder case net pin
  append out [cells [file tail $folder]/$case $net $pin [dict get $entry path] [edges [dict get $entry order]] \
                [edges [dict get $entry reached]] [edges [dict get $entry converged]] [dict get $entry ratio] \
                [shown [dict get $entry delay]] [shown [dict get $entry slew]] [shown [dict get $entry aweDelay]] \
                [shown [dict get $entry aweSlew]]]
}

if {[catch {
  set channel [open $target w]
  puts -nonewline $channel $out
  close $channel
} message]} { fail $message }
puts "prima_tables: [dict size $cases] nets, [dict size $sinks] sinks and [dict size $primaRows] sink edges in $target"

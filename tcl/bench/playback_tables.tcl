# tclsh tcl/bench/playback_tables.tcl RUN OUT_RST TSV...
# Writes the playback tables of doc/reduced.rst from the bench's
# playback.tsv, one a corner. RUN names the run that wrote them.
if {[llength $argv] < 3} {
  puts stderr "usage: tclsh tcl/bench/playback_tables.tcl RUN OUT_RST TSV..."
  exit 2
}
set files [lassign $argv run target]

proc fail {message} {
  puts stderr "playback_tables: $message"
  exit 1
}

set corners {tt ss ff}
set ways {subckt pi}
set header {corner stage way pin edge figure input_slew_ps full_ps model_ps share miss left_out}

# A finite decimal number as the bench writes it. Tcl's own test also takes
# nan, inf, hex, exponents and surrounding blanks, reads a leading zero as
# octal, and reads a long enough string of digits as Inf.
proc number {value} {
  if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]} { return 0 }
  return [expr {abs(double($value)) <= 1.7976931348623157e308}]
}

proc bound {full} { expr {max(0.05 * abs($full), 2.0)} }

# Range of shares that the written figures allow. The figures are rounded
# to 0.01 ps and the share to 0.001, so on a 2 ps bound the rounding alone
# moves the share by up to 0.0055. The range is never narrower than 0.0015
# either side of the share recomputed from the written figures.
proc shareRange {full model} {
  set error [expr {abs($model - $full)}]
  set share [expr {$error / [bound $full]}]
  set high [expr {($error + 0.01) / [bound [expr {abs($full) - 0.005}]] + 0.0005}]
  set low [expr {max($error - 0.01, 0.0) / [bound [expr {abs($full) + 0.005}]] - 0.0005}]
  list [expr {min($low, $share - 0.0015) - 1e-9}] [expr {max($high, $share + 0.0015) + 1e-9}]
}

# READ
proc problem {row} {
  global corners ways
  dict with row {}
  foreach {name allowed} [list corner $corners way $ways edge {rise fall} figure {delay slew} miss {yes no} \
                             left_out {yes no}] {
    if {[set $name] ni $allowed} { return "$name '[set $name]'" }
  }
  foreach name {stage pin} {
    if {![regexp {^\S+$} [set $name]]} { return "$name '[set $name]'" }
  }
  if {![number $input_slew_ps] || $input_slew_ps <= 0} { return "input_slew_ps '$input_slew_ps'" }
  set nones [llength [lsearch -all -exact [list $full_ps $model_ps $share] none]]
  if {$nones == 3} {
    if {$miss ne "yes"} { return "miss '$miss' for an item with no share" }
    return ""
  }
  if {$nones} { return "none in only some of full_ps, model_ps and share ($full_ps, $model_ps, $share)" }
  foreach name {full_ps model_ps share} {
    if {![number [set $name]]} { return "$name '[set $name]'" }
  }
  lassign [shareRange $full_ps $model_ps] low high
  if {$share < $low || $share > $high} {
    set recomputed [format %.4f [expr {abs($model_ps - $full_ps) / [bound $full_ps]}]]
    return "share $share of full $full_ps ps and model $model_ps ps, which give $recomputed"
  }
  # A miss at a share of at most 1 is a model that is not passive, or a share
  # just above 1 that rounds down to 1.000.
  if {$share > 1.0005 && $miss ne "yes"} { return "miss '$miss' with share $share above 1" }
  return ""
}

set items {}
set sources {}
foreach source $files {
  if {[catch {
    set channel [open $source]
    set text [read $channel]
    close $channel
  } message]} { fail "$source: $message" }
  set lines [split [string trimright $text \n] \n]
  if {[lindex $lines 0] ne [join $header \t]} { fail "$source line 1: header is not the playback bench's" }
  set corner ""
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line \t]
    if {[llength $fields] != [llength $header]} {
      fail "$source line $number: [llength $fields] fields, not [llength $header]"
    }
    set row {}
    foreach name $header value $fields { dict set row $name $value }
    set found [problem $row]
    if {$found ne ""} { fail "$source line $number: $found" }
    if {$corner eq ""} {
      set corner [dict get $row corner]
      if {[dict exists $sources $corner]} { fail "$source and [dict get $sources $corner] are both of corner $corner" }
      dict set sources $corner $source
    } elseif {[dict get $row corner] ne $corner} {
      fail "$source line $number: corner [dict get $row corner] in a table of corner $corner"
    }
    set key [list {*}[dict values [dict filter $row key corner stage way pin edge figure]] \
               [expr {double([dict get $row input_slew_ps])}]]
    if {[dict exists $items $key]} { fail "$source line $number: second line of [join [lrange $key 0 end-1] " "]\
                                        at input slew [dict get $row input_slew_ps] ps" }
    dict set row line $line
    dict set items $key $row
  }
  if {$corner eq ""} { fail "$source holds no item" }
}

# WORST
# the bench's own verdict, which also fails a model that is not passive
proc misses {row} { expr {[dict get $row miss] eq "yes"} }

# Worse of two items. None is worse than any share, an equal share goes to
# the greater error, then to the greater line, so that the table does not
# depend on the order of the lines.
proc worse {a b} {
  if {$a eq ""} { return $b }
  foreach name {a b} {
    set row [set $name]
    if {[dict get $row share] eq "none"} {
      set share($name) Inf
      set error($name) -1
    } else {
      set share($name) [dict get $row share]
      set error($name) [expr {round(abs([dict get $row model_ps] - [dict get $row full_ps]) * 1e6)}]
    }
  }
  if {$share(a) != $share(b)} { return [expr {$share(b) > $share(a) ? $b : $a}] }
  if {$error(a) != $error(b)} { return [expr {$error(b) > $error(a) ? $b : $a}] }
  return [expr {[string compare [dict get $b line] [dict get $a line]] > 0 ? $b : $a}]
}

proc shown {row} {
  if {$row eq ""} { return - }
  dict with row {}
  return "$share ($pin $edge, $input_slew_ps ps)"
}

proc cells {args} {
  set text {}
  foreach value $args { lappend text "\"[string map {\" \"\"} $value]\"" }
  return "   [join $text ", "]\n"
}

# Sort key of an item: stage, then corner and way in their own order, never
# by the order of the files or lines.
proc place {row} {
  global corners ways
  dict with row {}
  list $stage [lsearch $corners $corner] [lsearch $ways $way] $left_out $figure $pin $edge \
    [expr {double($input_slew_ps)}]
}

proc ordered {rows} {
  set keyed {}
  foreach row $rows { lappend keyed [list [place $row] $row] }
  set sorted {}
  # lsort is a stable merge sort, so the last sort decides first
  foreach column {7 6 5 4 3 2 1 0} {
    set keyed [lsort -index [list 0 $column] [expr {$column in {1 2 7} ? "-real" : "-dictionary"}] $keyed]
  }
  foreach pair $keyed { lappend sorted [lindex $pair 1] }
  return $sorted
}

# PER STAGE
set groups {}
set missed {}
foreach row [ordered [dict values $items]] {
  set name [lrange [place $row] 0 3]
  if {![dict exists $groups $name]} {
    dict set groups $name [dict create row $row delay {items 0 misses 0 worst {}} slew {items 0 misses 0 worst {}}]
  }
  set figure [dict get $row figure]
  set tally [dict get $groups $name $figure]
  dict incr tally items
  if {[misses $row]} {
    dict incr tally misses
    lappend missed $row
  }
  dict set tally worst [worse [dict get $tally worst] $row]
  dict set groups $name $figure $tally
}

set out ".. generated by tcl/bench/playback_tables.tcl from the playback bench's playback.tsv of $run, do not edit\n\n"
append out "Per stage\n---------\n\n"
append out ".. csv-table::\n   :header: \"Stage\", \"Corner\", \"Way\", \"Items\", \"Delay items\", \"Delay misses\",\
 \"Worst delay share (pin, edge, input slew)\", \"Slew items\", \"Slew misses\",\
 \"Worst slew share (pin, edge, input slew)\"\n\n"
dict for {name group} $groups {
  set first [dict get $group row]
  set cells [list [dict get $first stage] [dict get $first corner] [dict get $first way] \
               [expr {[dict get $first left_out] eq "yes" ? "left out" : "judged"}]]
  foreach figure {delay slew} {
    lappend cells {*}[dict values [dict filter [dict get $group $figure] key items misses]] \
      [shown [dict get $group $figure worst]]
  }
  append out [cells {*}$cells]
}

# MISSES
append out "\nMisses\n------\n\n"
if {![llength $missed]} {
  append out "No item missed.\n"
} else {
  append out ".. csv-table::\n   :header: \"Corner\", \"Stage\", \"Way\", \"Pin\", \"Edge\", \"Figure\",\
 \"Input slew (ps)\", \"Full (ps)\", \"Model (ps)\", \"Share\", \"Left out\"\n\n"
  foreach row $missed {
    append out [cells {*}[lmap name [lsearch -all -inline -not -exact $header miss] { dict get $row $name }]]
  }
}

if {[catch {
  set channel [open $target w]
  puts -nonewline $channel $out
  close $channel
} message]} { fail $message }
puts "playback_tables: [dict size $sources] corners, [dict size $items] items and [llength $missed] misses in $target"

set root [file normalize [file join [file dirname [info script]] .. ..]]
set converter [file join $root tcl ref spef_to_spice.tcl]
set netsFolder [file join $root tests cases nets]
set refCases [file join $root tests ref cases]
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

proc finish {name} {
  global failures count
  puts "$name: [expr {$count - $failures}] passed, $failures failed"
  exit [expr {$failures > 0 || $count == 0}]
}

proc scratch_folder {name} {
  set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
  set folder [file join $base ${name}_[pid]]
  file delete -force $folder
  file mkdir $folder
  return $folder
}

proc read_text {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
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

proc convert {arguments} {
  return [run [list [info nameofexecutable] $::converter {*}$arguments]]
}

# Totals of every net as a dict keyed by net; a failed run is recorded and
# gives an empty dict.
proc totals {spef} {
  lassign [convert [list -totals $spef]] code output
  if {![check [expr {$code == 0}] "converter -totals $spef: exit $code\n$output"]} {
    return {}
  }
  set lines [split $output \n]
  set header [lindex $lines 0]
  if {![check [expr {$header eq "net resistance_ohm ground_f coupling_f same_net_f pins nodes d_net_f"}] \
            "converter -totals $spef: header '$header'"]} {
    return {}
  }
  set result {}
  foreach line [lrange $lines 1 end] {
    if {![check [expr {[llength $line] == 8}] "converter -totals $spef: garbled line '$line'"]} {
      continue
    }
    lassign $line net resistance ground coupling same pins nodes dnet
    dict set result $net [dict create resistance $resistance ground $ground coupling $coupling \
                              same $same pins $pins nodes $nodes dnet $dnet]
  }
  return $result
}

# EXACT DECIMALS
# A decimal string as {mantissa exponent} with no trailing zeros in the
# mantissa, or "" when the text is no plain or scientific decimal.
proc exact {text} {
  if {![regexp {^([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $text -> whole fraction power]
      || "$whole$fraction" eq ""} {
    return ""
  }
  set mantissa [string trimleft $whole$fraction 0]
  if {$mantissa eq ""} { return {0 0} }
  set exponent [expr {($power eq "" ? 0 : [scan $power %d]) - [string length $fraction]}]
  while {$mantissa % 10 == 0} {
    set mantissa [expr {$mantissa / 10}]
    incr exponent
  }
  return [list $mantissa $exponent]
}

proc same_value {a b} {
  set exactA [exact $a]
  return [expr {$exactA ne "" && $exactA eq [exact $b]}]
}

# sum of decimal strings, each scaled by its count, as {mantissa exponent}
proc weighted_sum {terms} {
  set sum 0
  set low 0
  foreach {weight text} $terms {
    lassign [exact $text] mantissa exponent
    if {$mantissa eq ""} { return "" }
    if {$exponent < $low} {
      set sum [expr {$sum * 10**($low - $exponent)}]
      set low $exponent
    }
    set sum [expr {$sum + $weight * $mantissa * 10**($exponent - $low)}]
  }
  if {$sum == 0} { return {0 0} }
  while {$sum % 10 == 0} {
    set sum [expr {$sum / 10}]
    incr low
  }
  return [list $sum $low]
}

# {mantissa exponent} as a fixed decimal with places digits, or "" when it
# needs more digits than that
proc fixed {value places} {
  lassign $value mantissa exponent
  set shift [expr {$exponent + $places}]
  if {$shift < 0} {
    if {$mantissa % 10**(-$shift) != 0} { return "" }
    set count [expr {$mantissa / 10**(-$shift)}]
  } else {
    set count [expr {$mantissa * 10**$shift}]
  }
  set digits [string repeat 0 [expr {max(0, $places + 1 - [string length $count])}]]$count
  return [string range $digits 0 end-$places].[string range $digits end-[expr {$places - 1}] end]
}

# rows of the generated cases table as dicts keyed by its header
proc case_rows {} {
  set path [file join $::netsFolder cases.tsv]
  if {![check [file isfile $path] "no file $path"]} { return {} }
  set lines [split [string trimright [read_text $path] \n] \n]
  set header [split [lindex $lines 1] \t]
  set rows {}
  foreach line [lrange $lines 2 end] {
    set fields [split $line \t]
    if {![check [expr {[llength $fields] == [llength $header]}] "$path: garbled row '$line'"]} {
      continue
    }
    set row {}
    foreach key $header value $fields {
      dict set row $key $value
    }
    lappend rows $row
  }
  check [expr {[llength $rows] > 0}] "$path holds no case"
  return $rows
}

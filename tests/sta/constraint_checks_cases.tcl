set check [file join [file dirname [file normalize [info script]]] constraint_checks.tcl]
source [file join [file dirname [file normalize [info script]]] cases_common.tcl]
set base [lindex $argv 0]
set baseText [read_base constraint_checks_cases.tcl]

proc stop {message} {
  global folder
  if {[info exists folder]} {
    file delete -force $folder
  }
  puts stderr "constraint_checks cases: $message"
  exit 1
}

# LIBERTY EDITS
# Groups of the text as {first last type name path}, with lines counted from 0 and path the enclosing groups.
proc group_ranges {lines} {
  set ranges {}
  set stack {}
  set number 0
  foreach line $lines {
    set type ""
    set name ""
    regexp {^\s*(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{} $line -> type name
    for {set count [regexp -all {\{} $line]} {$count > 0} {incr count -1} {
      lappend stack [list $number $type $name]
      set type ""
      set name ""
    }
    for {set count [regexp -all {\}} $line]} {$count > 0} {incr count -1} {
      if {[llength $stack] == 0} {
        stop "unbalanced braces at line [expr {$number + 1}] of the base library"
      }
      lassign [lindex $stack end] first type name
      set stack [lrange $stack 0 end-1]
      set path {}
      foreach open $stack {
        lappend path [lrange $open 1 2]
      }
      lappend ranges [list $first $number $type $name $path]
    }
    incr number
  }
  if {[llength $stack] != 0} {
    stop "the base library ends inside a group"
  }
  return $ranges
}

# the one timing group of a type on a pin of the flop, as {first last}
proc timing_range {lines pin type} {
  set found {}
  foreach range [group_ranges $lines] {
    lassign $range first last groupType name path
    if {$groupType eq "timing"
        && [lrange $path end-1 end] eq [list {cell sky130_fd_sc_hd__dfrtp_4} [list pin $pin]]
        && [regexp "timing_type\\s*:\\s*\"?$type\"?\\s*;" [join [lrange $lines $first $last] "\n"]]} {
      lappend found [list $first $last]
    }
  }
  if {[llength $found] != 1} {
    stop "the base library has [llength $found] $type timing groups on pin $pin of sky130_fd_sc_hd__dfrtp_4"
  }
  return [lindex $found 0]
}

# one table of that timing group, as {first last}
proc table_range {lines pin type table} {
  lassign [timing_range $lines $pin $type] timingFirst timingLast
  set found {}
  foreach range [group_ranges $lines] {
    lassign $range first last groupType
    if {$groupType eq $table && $first > $timingFirst && $last < $timingLast} {
      lappend found [list $first $last]
    }
  }
  if {[llength $found] != 1} {
    stop "the base library has [llength $found] $table tables in $type on pin $pin"
  }
  return [lindex $found 0]
}

proc without_timing {text pin type} {
  set lines [split $text "\n"]
  lassign [timing_range $lines $pin $type] first last
  return [join [lreplace $lines $first $last] "\n"]
}

proc without_table {text pin type table} {
  set lines [split $text "\n"]
  lassign [table_range $lines $pin $type $table] first last
  return [join [lreplace $lines $first $last] "\n"]
}

# every entry of the table's values set to value, its indexes kept
proc uniform_table {text pin type table value} {
  set lines [split $text "\n"]
  lassign [table_range $lines $pin $type $table] first last
  set inside 0
  set changed 0
  for {set number $first} {$number <= $last} {incr number} {
    set line [lindex $lines $number]
    if {[regexp {^\s*values\s*\(} $line]} {
      set inside 1
    }
    if {$inside} {
      regsub -all {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?} $line $value line
      lset lines $number $line
      incr changed
      if {[regexp {\)\s*;} $line]} {
        set inside 0
      }
    }
  }
  if {$changed == 0} {
    stop "no values in $table of $type on pin $pin"
  }
  return [join $lines "\n"]
}

# OpenSTA scales a setup time by 1 + k_volt (V - nom_voltage), so the nominal supply is set 0.1 V below the operating point.
proc with_setup_voltage_factor {text factor} {
  set lines [split $text "\n"]
  if {![regexp {default_operating_conditions\s*:\s*"?(\w+)"?\s*;} $text -> conditions]} {
    stop "the base library names no default_operating_conditions"
  }
  set voltage ""
  foreach range [group_ranges $lines] {
    lassign $range first last type name
    if {$type eq "operating_conditions" && $name eq $conditions} {
      regexp {\n\s*voltage\s*:\s*([0-9.]+)\s*;} [join [lrange $lines $first $last] "\n"] -> voltage
    }
  }
  if {$voltage eq ""} {
    stop "no voltage in operating_conditions $conditions of the base library"
  }
  set nominal [lsearch -all -regexp $lines {^\s*nom_voltage\s*:}]
  if {[llength $nominal] != 1} {
    stop "the base library has [llength $nominal] nom_voltage lines"
  }
  set indent [lindex [regexp -inline {^\s*} [lindex $lines $nominal]] 0]
  return [join [lreplace $lines $nominal $nominal \
                    [format "%snom_voltage : %.6g;" $indent [expr {$voltage - 0.1}]] \
                    "${indent}k_volt_setup_rise : $factor;" "${indent}k_volt_setup_fall : $factor;"] "\n"]
}

case_folder wwd_sta_constraint_cases

# the list of unmet figures that the check reads, empty unless a case lists tables
proc pending {lines} {
  global folder
  set channel [open [file join $folder pending] w]
  foreach line $lines {
    puts $channel "$line  left out"
  }
  close $channel
}
proc key {check table} {
  return "wwd:charz:wuwiredelay_tt:sky130_fd_sc_hd__dfrtp_4/$check/$table"
}
set ::env(WWD_PENDING) [file join $folder pending]
pending {}

# BASE AND MISSING CHECKS
# A table missing from the library must be listed as left out.
expect ok [library base $baseText]
set unlisted "is not in the library and wwd:charz:wuwiredelay_tt:sky130_fd_sc_hd__dfrtp_4"
expect "setup of flop/D rising $unlisted/D_setup_rise/rise_constraint is not in" \
    [library no_setup [without_timing $baseText D setup_rising]]
expect "setup of flop/D falling $unlisted/D_setup_fall/fall_constraint is not in" \
    [library no_setup_fall [without_table $baseText D setup_rising fall_constraint]]
expect "hold of flop/D rising $unlisted/D_hold_rise/rise_constraint" \
    [library no_hold [without_timing $baseText D hold_rising]]
expect "recovery of flop/RESET_B rising $unlisted/RESET_B_recovery/rise_constraint" \
    [library no_recovery [without_timing $baseText RESET_B recovery_rising]]
expect "removal of flop/RESET_B rising $unlisted/RESET_B_removal/rise_constraint" \
    [library no_removal [without_timing $baseText RESET_B removal_rising]]
expect "min pulse width of flop/CLK (high) $unlisted/CLK_pulse_high/rise_constraint" \
    [library no_clock_width [without_timing $baseText CLK min_pulse_width]]
expect "min pulse width of flop/CLK (low) $unlisted/CLK_pulse_low/fall_constraint" \
    [library no_clock_low_width [without_table $baseText CLK min_pulse_width fall_constraint]]
expect "min pulse width of flop/RESET_B (low) $unlisted/RESET_B_pulse_low/fall_constraint" \
    [library no_reset_width [without_timing $baseText RESET_B min_pulse_width]]

# left out and listed; one of the two setup tables listed is not enough
set noSetup [library no_setup_listed [without_timing $baseText D setup_rising]]
pending [list [key D_setup_rise rise_constraint]]
expect "setup of flop/D falling $unlisted/D_setup_fall/fall_constraint is not in" $noSetup
pending [list [key D_setup_rise rise_constraint] [key D_setup_fall fall_constraint]]
expect ok $noSetup
# listed under another library's name
set other [string map {wuwiredelay_tt wuwiredelay_sample_tt} [key D_setup_rise rise_constraint]]
pending [list $other [key D_setup_fall fall_constraint]]
expect "setup of flop/D rising $unlisted/D_setup_rise/rise_constraint is not in" $noSetup

# every table left out and listed leaves nothing to compare
set none $baseText
foreach {pin type} {D setup_rising D hold_rising RESET_B recovery_rising RESET_B removal_rising
                    CLK min_pulse_width RESET_B min_pulse_width} {
  set none [without_timing $none $pin $type]
}
pending [list [key D_setup_rise rise_constraint] [key D_setup_fall fall_constraint] \
             [key D_hold_rise rise_constraint] [key D_hold_fall fall_constraint] \
             [key RESET_B_recovery rise_constraint] [key RESET_B_removal rise_constraint] \
             [key CLK_pulse_high rise_constraint] [key CLK_pulse_low fall_constraint] \
             [key RESET_B_pulse_low fall_constraint]]
expect "holds no timing check of sky130_fd_sc_hd__dfrtp_4 to compare" [library none_written $none]
pending {}

# OPENSTA AGAINST THE TABLE
# With a 0.2 ns setup table, a k_volt of 0.00475 or 0.00525 moves OpenSTA's setup 0.95e-4 or 1.05e-4 ns off the table,
# just inside and just past the 1e-4 ns bound.
set uniform [uniform_table [uniform_table $baseText D setup_rising rise_constraint 0.2] D setup_rising fall_constraint 0.2]
expect ok [library uniform_setup $uniform]
expect ok [library setup_factor_up_within [with_setup_voltage_factor $uniform 0.00475]]
expect ok [library setup_factor_down_within [with_setup_voltage_factor $uniform -0.00475]]
expect "in the Liberty table, more than 0.0001 ns apart" \
    [library setup_factor_up_past [with_setup_voltage_factor $uniform 0.00525]]
expect "in the Liberty table, more than 0.0001 ns apart" \
    [library setup_factor_down_past [with_setup_voltage_factor $uniform -0.00525]]

# MISSING OR GARBLED INPUT
expect "no file" [file join $folder missing.lib]
set garbled [string map {"delay_model : \"table_lookup\";" "delay_model : \"table_lookup\" ((;"} $baseText]
expect "syntax error" [library garbled $garbled]
expect "no setup check on flop/D rising" [library nan_setup [uniform_table $baseText D setup_rising rise_constraint nan]]
expect "module sky130_fd_sc_hd__dfrtp_4 not found" \
    [library no_flop [string map {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfrtp_9} $baseText]]
expect_run "WWD_LIBERTY must name" no_variable [list env -u WWD_LIBERTY sta -no_init -no_splash -exit $check]
set base_lib [library base_again $baseText]
expect_run "WWD_PENDING must name" no_pending_variable \
    [list env -u WWD_PENDING WWD_LIBERTY=$base_lib sta -no_init -no_splash -exit $check]
expect_run "no file" no_pending_file \
    [list env WWD_PENDING=[file join $folder none] WWD_LIBERTY=$base_lib sta -no_init -no_splash -exit $check]

# A copy of the check away from tests/cases has no netlist beside it.
file mkdir [file join $folder sta]
file copy $check [file join $folder sta constraint_checks.tcl]
file copy [file join [file dirname $check] common.tcl] [file join $folder sta common.tcl]
expect_run "no file" no_netlist \
    [list env WWD_LIBERTY=$base sta -no_init -no_splash -exit [file join $folder sta constraint_checks.tcl]]

file delete -force $folder
puts "constraint_checks cases: [expr {$count - $failures}] passed, $failures failed"
exit [expr {$failures > 0}]

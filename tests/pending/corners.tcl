# tclsh tests/pending/corners.tcl [ROOT]: every corner of the locked limits has
# a committed library under lib/CORNER, or a wwd:liberty:CORNER row in
# signoff/pending, and never both
set root [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file dirname [file dirname [file normalize [info script]]]]]}]

proc fail {message} {
  puts "pending corners: FAIL $message"
  exit 1
}

proc read_file {path} {
  if {![file isfile $path]} { fail "no file $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# CORNERS OF THE LIMITS
set limits [file join $root signoff wuwiredelay.limits.toml]
set corners {}
set inCorner 0
set number 0
foreach line [split [read_file $limits] \n] {
  incr number
  set line [string trim $line]
  if {[string match {\[*} $line]} {
    set inCorner [expr {$line eq {[[corner]]}}]
    continue
  }
  if {$inCorner && [regexp {^name\s*=} $line]} {
    if {![regexp {^name\s*=\s*"([A-Za-z0-9_]+)"$} $line -> name]} { fail "$limits line $number: '$line'" }
    lappend corners $name
  }
}
if {[llength $corners] == 0} { fail "no corner in $limits" }

# ROWS OF THE LIST
set rows {}
foreach line [split [read_file [file join $root signoff pending]] \n] {
  if {[regexp {^wwd:liberty:(\S+)\s} $line -> corner]} { lappend rows $corner }
}

foreach corner $corners {
  set libraries [glob -nocomplain -directory [file join $root lib $corner] *.lib]
  set listed [expr {[lsearch -exact $rows $corner] >= 0}]
  if {[llength $libraries] && $listed} { fail "corner $corner has a library and still a pending row" }
  if {![llength $libraries] && !$listed} { fail "corner $corner has no library under lib/$corner and no pending row" }
  puts "corner $corner: [expr {$listed ? {open, listed in signoff/pending} : [file tail [lindex $libraries 0]]}]"
}
puts "pending corners: PASS"

# tests/pending/corners.tcl on broken copies of the limits, the list and lib/
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $here corners.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wwd_pending_corners_[pid]]
set failures 0

proc copy_tree {} {
  file delete -force $::scratch
  file mkdir [file join $::scratch signoff] [file join $::scratch lib tt]
  file copy [file join $::root signoff wuwiredelay.limits.toml] [file join $::scratch signoff]
  file copy [file join $::root signoff pending] [file join $::scratch signoff]
  close [open [file join $::scratch lib tt wuwiredelay_tt.lib] w]
}

proc edit {path from to} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  if {[string first $from $text] < 0} { error "no '$from' in $path" }
  set channel [open $path w]
  puts -nonewline $channel [string map [list $from $to] $text]
  close $channel
}

proc expect {want message} {
  set code [catch {exec [info nameofexecutable] $::script $::scratch 2>@1} output]
  set passed [expr {$code == 0}]
  if {$passed != ($want eq "pass") || ($want eq "fail" && [string first $message $output] < 0)} {
    puts "FAIL expected $want '$message':\n$output"
    incr ::failures
  } else {
    puts "ok $want: $message"
  }
}

copy_tree
expect pass "pending corners: PASS"

# a corner with neither a library nor a row
edit [file join $scratch signoff pending] "wwd:liberty:ss " "wwd:other:ss "
expect fail "corner ss has no library under lib/ss and no pending row"

# a corner with both
copy_tree
file mkdir [file join $scratch lib ff]
close [open [file join $scratch lib ff wuwiredelay_ff.lib] w]
expect fail "corner ff has a library and still a pending row"

# the committed tt library removed
copy_tree
file delete [file join $scratch lib tt wuwiredelay_tt.lib]
expect fail "corner tt has no library under lib/tt and no pending row"

# missing and garbled inputs
copy_tree
file delete [file join $scratch signoff pending]
expect fail "no file"
copy_tree
edit [file join $scratch signoff wuwiredelay.limits.toml] {name = "ss"} {name = ss}
expect fail "line"
copy_tree
edit [file join $scratch signoff wuwiredelay.limits.toml] {[[corner]]} {[[other]]}
expect fail "no corner in"

file delete -force $scratch
if {$failures} {
  puts "pending corners cases: $failures failed"
  exit 1
}
puts "pending corners cases: all passed"

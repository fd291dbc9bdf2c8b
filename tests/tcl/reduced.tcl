# write_spice_reduced on the synthetic cases, and every refusal with the file
# it must not leave

source [file join [file dirname [info script]] attempt.tcl]
fconfigure stdout -buffering line

set folder build/tcl_tests/reduced
file delete -force $folder
file mkdir $folder

# The element values carry 17 digits, whose last ones differ between
# compilers, so the log holds them to six. The passivity figure of a passive
# model is rounding over its tolerance and is left out of the log.
proc show {file} {
  if {![file exists $file]} {
    puts "no $file"
    return
  }
  set channel [open $file]
  foreach line [split [string trimright [read $channel] \n] \n] {
    regsub {passivity figure [^ ]+ } $line {passivity figure F } line
    set words {}
    foreach word [split $line " "] {
      if {[string is double -strict $word]} {
        set word [format %.6g $word]
      }
      lappend words $word
    }
    puts [join $words " "]
  }
  close $channel
}

proc listing {} {
  puts "files: [lsort [glob -nocomplain -tails -directory $::folder *]]"
}

# BEFORE ANY SPEF
attempt "write_spice_reduced clk $folder/clk.sp"

# LADDER WITH ITS OWN LOADS
attempt "read_spef tests/cases/nets/ladder.spef"
attempt "write_spice_reduced clk $folder/ladder.sp"
show $folder/ladder.sp
attempt "write_spice_reduced clk $folder/ladder_q1.sp -order 1"
show $folder/ladder_q1.sp

# WRONG USE
attempt "write_spice_reduced nope $folder/nope.sp"
attempt "write_spice_reduced clk $folder/missing/clk.sp"
attempt "write_spice_reduced clk $folder/bad_edge.sp -edge up"
attempt "write_spice_reduced clk $folder/order9.sp -order 9"
# the ladder's Krylov space ends at order 3
attempt "write_spice_reduced clk $folder/order3.sp -order 3"
attempt "write_spice_reduced clk $folder/order4.sp -order 4"
attempt "write_spice_reduced clk $folder"
attempt "write_spice_reduced clk"
listing

# DRIVER PIN CAPACITANCE AS A REAL CAPACITOR, BOTH EDGES WITH LIBERTY LOADS
attempt "read_liberty lib/tt/wuwiredelay_tt.lib"
attempt "read_spef tests/cases/nets/driver_coupling.spef"
attempt "write_spice_reduced clk $folder/driver_rise.sp"
show $folder/driver_rise.sp
attempt "write_spice_reduced clk $folder/driver_fall.sp -edge fall"
show $folder/driver_fall.sp
listing

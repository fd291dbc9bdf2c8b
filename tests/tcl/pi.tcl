# write_pi on the synthetic cases, with the loads of the cases and of the
# committed Liberty, and every refusal with the file it must not leave

source [file join [file dirname [info script]] attempt.tcl]
fconfigure stdout -buffering line

set folder build/tcl_tests/pi
file delete -force $folder
file mkdir $folder

proc show {file} {
  if {![file exists $file]} {
    puts "no $file"
    return
  }
  set channel [open $file]
  puts -nonewline [read $channel]
  close $channel
}

# every file of the folder, so a temporary left behind shows
proc listing {} {
  puts "files: [lsort [glob -nocomplain -tails -directory $::folder *]]"
}

# BEFORE ANY SPEF
attempt "write_pi clk $folder/clk.sp"
show $folder/clk.sp

# LADDER WITH ITS OWN LOADS
attempt "read_spef tests/cases/nets/ladder.spef"
attempt "write_pi clk $folder/ladder.sp"
show $folder/ladder.sp

# WRONG USE
attempt "write_pi nope $folder/nope.sp"
show $folder/nope.sp
attempt "write_pi clk $folder/missing/clk.sp"
show $folder/missing
attempt "write_pi clk $folder/bad_edge.sp -edge up"
show $folder/bad_edge.sp
attempt "write_pi clk $folder"
attempt "write_pi clk"
listing

# REFUSED NET OVER A WRITTEN FILE
# The lumped net has no resistance, so its y2 is zero and ladder.sp must stay
# as the ladder wrote it.
attempt "read_spef tests/cases/nets/lumped.spef"
attempt "write_pi clk $folder/ladder.sp"
show $folder/ladder.sp
listing

# BUS BIT WITH LIBERTY LOADS, BOTH EDGES
attempt "read_liberty lib/tt/wuwiredelay_tt.lib"
attempt "read_spef tests/cases/nets/coupled_pair.spef"
attempt [list write_pi clk\[0\] $folder/bit0_rise.sp]
show $folder/bit0_rise.sp
attempt [list write_pi clk\[0\] $folder/bit0_fall.sp -edge fall]
show $folder/bit0_fall.sp

# ISLAND, FROM THE CHARGE-BALANCED G
attempt "read_spef tests/cases/nets/island_mesh.spef"
attempt "write_pi clk $folder/island.sp"
show $folder/island.sp
listing

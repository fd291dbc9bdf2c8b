# report_awe on the synthetic cases, once against ngspice, with the loads of
# the cases and of the committed Liberty

source [file join [file dirname [info script]] attempt.tcl]
fconfigure stdout -buffering line

# Cache and run folders of this script alone, emptied first so the ngspice
# reference is run every time and no other cache enters the log.
set folder build/tcl_tests/awe
file delete -force $folder
file mkdir $folder
set deck "-cache $folder/cache -runs $folder/runs -jobs 1"

# BEFORE ANY SPEF
attempt "report_awe clk"

# LADDER WITH ITS OWN LOADS
attempt "read_spef tests/cases/nets/ladder.spef"
attempt "report_awe clk -highest 2"
attempt "report_awe clk -highest 2 -netlist tests/cases/nets/ladder.sp $deck"

# WRONG USE
attempt "report_awe nope"
attempt "report_awe clk -edge up"
attempt "report_awe clk -kit nokit"
attempt "report_awe clk -netlist tests/cases/nets/no_such_net.sp"
set other [open $folder/other.sp w]
puts $other "* pins: drv:Y f1:CLK\n.subckt other drv_Y f1_CLK\nR1 drv_Y f1_CLK 100\n.ends"
close $other
attempt "report_awe clk -netlist $folder/other.sp $deck"
attempt "report_awe clk -netlist tests/cases/wires/line_met4.sp $deck"

# a launcher that fails every run; the message names the run folder by its absolute path
set command "report_awe clk -netlist tests/cases/nets/ladder.sp -launcher false -cache $folder/rejected -runs $folder/runs"
puts "% $command"
if {[catch $command result options]} {
  puts "error [dict get $options -errorcode]: [string map [list [pwd]/ {}] $result]"
} else {
  puts $result
}

# WIRES CASE WITH LIBERTY LOADS
attempt "read_liberty lib/tt/wuwiredelay_tt.lib"
attempt "read_spef tests/cases/wires/line_met4.spef"
attempt "report_awe clk -edge fall -highest 4"

# ISLAND
attempt "read_spef tests/cases/nets/island_mesh.spef"
attempt "report_awe clk -highest 4"
attempt "report_awe clk -highest 4 -netlist tests/cases/nets/island_mesh.sp $deck"
attempt "report_awe clk -highest 9"

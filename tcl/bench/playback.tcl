# wuwiredelay tcl/bench/playback.tcl -help lists the options
# signoff runs it once a corner and sets the SIGNOFF_ variables it reads
foreach {name variable} {corner SIGNOFF_CORNER vdd SIGNOFF_VDD header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
  set given($name) [expr {[info exists ::env($variable)] ? $::env($variable) : ""}]
}
if {[catch {flow_options tcl/bench/playback.tcl $argv [list \
  [list -corner   text   optional $given(corner)  "corner of the kit, SIGNOFF_CORNER"] \
  [list -vdd      text   optional $given(vdd)     "supply in volts, SIGNOFF_VDD"] \
  [list -header   text   optional $given(header)  "device models of the corner, SIGNOFF_HEADER"] \
  [list -netlist  text   optional $given(netlist) "netlist of the driver cell, SIGNOFF_NETLIST"] \
  {-stages  text   optional {line_met2 line_met4 mesh_routes} "cases of tests/cases/wires played back"} \
  {-left_out text  optional {} "STAGE/WAY/FIGURE items reported but not judged, each on the pending list"} \
  {-jobs    count  optional 0                    "ngspice runs at once, 0 for the core count"} \
  {-out     path   optional build/bench/playback "reports and tables, a folder a corner"} \
]} option]} {
  puts stderr $option
  exit 2
}
foreach name {-corner -vdd -header -netlist} {
  if {![dict exists $option $name] || [dict get $option $name] eq ""} {
    puts stderr "playback bench: $name is not given and its SIGNOFF_ variable is not set"
    exit 2
  }
}
set corner [dict get $option -corner]
set out [file join [dict get $option -out] $corner]
file mkdir $out
set jobs [dict get $option -jobs]
set pool [expr {$jobs > 0 ? [list -jobs $jobs] : {}}]
set left_out {}
if {[dict exists $option -left_out] && [dict get $option -left_out] ne ""} {
  set left_out [list -left_out [dict get $option -left_out]]
}
set stages {}
foreach stage [dict get $option -stages] {
  lappend stages tests/cases/wires/$stage
}

# BENCH
# the receivers are the extraction signoff made by make extract, as the driver's
if {[catch {check_playback -stages $stages -corner $corner -vdd [dict get $option -vdd] \
              -header [dict get $option -header] -driver_netlist [dict get $option -netlist] \
              -receiver_netlist build/extracted/sky130_fd_sc_hd__dfrtp_4.spice -liberty lib/tt/wuwiredelay_tt.lib \
              {*}$left_out -report $out/report.txt -table $out/playback.tsv -model_dir build/runs/playback/$corner/models \
              -cache build/cache -runs build/runs/playback/$corner -progress 1 {*}$pool} figures]} {
  puts stderr $figures
  exit 1
}
puts -nonewline $figures

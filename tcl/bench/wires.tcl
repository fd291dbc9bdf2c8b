# wuwiredelay tcl/bench/wires.tcl -help lists the options
if {[catch {flow_options tcl/bench/wires.tcl $argv {
  {-jobs   count  optional 0               "ngspice runs at once, 0 for the core count"}
  {-out    path   optional build/bench/wires "report, step table and histogram"}
}} option]} {
  puts stderr $option
  exit 2
}
set out [dict get $option -out]
file mkdir $out
set jobs [dict get $option -jobs]
set pool [expr {$jobs > 0 ? [list -jobs $jobs] : {}}]

# BENCH
if {[catch {check_wires -judged tests/cases/wires -loaded tests/cases/nets -above_limit tests/cases/wires/mesh_grid \
              -liberty lib/tt/wuwiredelay_tt.lib -ladder tests/cases/nets/ladder.spef \
              -report $out/report.txt -steps $out/elmore_steps.tsv -awe $out/awe.tsv -prima $out/prima.tsv \
              -cache build/cache -runs build/runs/wires -progress 1 {*}$pool} figures]} {
  puts stderr $figures
  exit 1
}
puts -nonewline $figures

# ELMORE HISTOGRAM
if {[catch {exec gnuplot -e "steps='$out/elmore_steps.tsv'; picture='$out/elmore_histogram.png'" \
              tcl/bench/elmore_histogram.gp} message]} {
  puts stderr "wires bench: gnuplot failed: $message"
  exit 1
}

# A rejected reference run is a printed figure and also a failed run.
if {![regexp {failed_references = 0\n} $figures]} {
  puts stderr "wires bench: a reference run was rejected, see $out/report.txt"
  exit 1
}

# wuwiredelay tcl/study_settings.tcl [-jobs N]: every arc of the sample cells at
# four points with the old deck settings and the new, as an RST table on stdout
array set option {-jobs 0}
array set option $argv
set cells {sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__dfrtp_4}
set points {{1e-11 5e-16} {1.2247e-10 1.5811e-14} {1.5e-9 5e-13} {1.5e-9 5e-16}}

foreach settings {old new} {
  foreach row [measure_arc_points -cells $cells -points $points -settings $settings -jobs $option(-jobs) \
                 -netlists build/extracted -models build/models -runs build/runs/study_$settings \
                 -cache build/cache -progress 1] {
    lassign $row cell arc table slew load value
    set figure($settings,$cell,$arc,$table,$slew,$load) $value
    set order($cell,$arc,$table,$slew,$load) 1
  }
}

# DELAYS AND TRANSITIONS within 0.5% or 0.3 ps; the rest is shown
set misses 0
puts ".. list-table::\n   :header-rows: 1\n"
puts "   * - Cell\n     - Arc or pin\n     - Figure\n     - Slew (ps)\n     - Load (fF)\n     - Old\n     - New\n     - Change\n     - Verdict"
foreach key [lsort [array names order]] {
  lassign [split $key ,] cell arc table slew load
  set old $figure(old,$key)
  set new $figure(new,$key)
  set change [expr {$new - $old}]
  set percent [expr {100.0 * $change / abs($old)}]
  switch -glob $table {
    *_power { set unit fJ; set scale 1e15 }
    *_capacitance { set unit fF; set scale 1e15 }
    default { set unit ps; set scale 1e12 }
  }
  set verdict "shown"
  if {$unit eq "ps"} {
    set verdict "ok"
    if {abs($change) > 0.3e-12 && abs($percent) > 0.5} {
      set verdict "MISS"
      incr misses
    }
  }
  puts [format "   * - %s\n     - %s\n     - %s\n     - %.4g\n     - %.4g\n     - %.4f %s\n     - %.4f %s\n     - %+.4f %s (%+.3f%%)\n     - %s" \
          [string map {sky130_fd_sc_hd__ ""} $cell] $arc $table [expr {$slew * 1e12}] [expr {$load * 1e15}] \
          [expr {$old * $scale}] $unit [expr {$new * $scale}] $unit [expr {$change * $scale}] $unit $percent $verdict]
}
puts stderr "settings study: $misses delays or transitions past 0.5% and 0.3 ps"
exit [expr {$misses > 0}]

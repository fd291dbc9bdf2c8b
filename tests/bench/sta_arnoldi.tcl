proc fail {message} {
  puts stderr "sta_arnoldi.tcl: $message"
  exit 1
}

# Settings come as one dict in WWD_BENCH: mode, liberty, netlist, top, spef
# and driver (the instance that drives the net). The mode is report_dcalc,
# find_delays or confirm.
if {![info exists ::env(WWD_BENCH)] || [catch {dict size $::env(WWD_BENCH)}]} {
  fail "WWD_BENCH must hold a dict of mode, liberty, netlist, top, spef and driver"
}
set settings $::env(WWD_BENCH)
foreach key {mode liberty netlist top spef driver} {
  if {![dict exists $settings $key]} { fail "WWD_BENCH has no $key" }
  set $key [dict get $settings $key]
}
if {$mode ni {report_dcalc find_delays confirm}} { fail "unknown mode '$mode'" }
foreach path [list $liberty $netlist $spef] {
  if {![file isfile $path]} { fail "no file $path" }
}

# Any warning or error of OpenSTA stops the run, so a figure is never taken
# from a half-read design.
proc captured {body} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $body} message]
  set text [sta::redirect_string_end]
  if {$failed} { fail $message }
  foreach line [split $text \n] {
    if {[regexp {Warning|Error} $line]} { fail "OpenSTA reported: $line" }
  }
  return $text
}

# DESIGN
captured {
  read_liberty $liberty
  read_verilog $netlist
  link_design $top
  set_delay_calculator arnoldi
}
puts "threads [sta::thread_count]"

set instance [get_cells $driver]
set inputs {}
set output ""
foreach pin [get_pins -of_objects $instance] {
  switch [get_property $pin direction] {
    input { lappend inputs $pin }
    output {
      if {$output ne ""} { fail "$driver has more than one output" }
      set output $pin
    }
  }
}
if {[llength $inputs] != 1 || $output eq ""} { fail "$driver must have one input and one output" }
set input [lindex $inputs 0]

set loads {}
foreach pin [get_pins -of_objects [get_nets -of_objects $output]] {
  if {[$pin is_load]} { lappend loads $pin }
}
if {[llength $loads] == 0} { fail "the net of [get_full_name $output] has no loads" }

# The timing graph is built here, so the timed calls do not include it.
$output vertices

# SPEF
set start [clock microseconds]
captured { read_spef $spef }
puts "read_spef_us [expr {[clock microseconds] - $start}]"

# DELAY CALCULATION
# The first report_dcalc from the driver's input to its output runs the
# delay calculation of the whole design before it reports, which reduces the
# net for both edges and gives every load its wire delay and slew.
set from [get_full_name $input]
set to [get_full_name $output]
switch $mode {
  report_dcalc {
    set start [clock microseconds]
    set report [captured { report_dcalc -from $from -to $to }]
    puts "report_dcalc_us [expr {[clock microseconds] - $start}]"
  }
  find_delays {
    set start [clock microseconds]
    captured { sta::find_delays }
    puts "find_delays_us [expr {[clock microseconds] - $start}]"
    set report [captured { report_dcalc -from $from -to $to }]
  }
  confirm {

    # The debug lines of the arnoldi reduction and of its delay calculation
    # are kept, and the bulk of per-node lines is dropped.
    sta::set_debug arnoldi 1
    sta::redirect_string_begin
    set failed [catch { report_dcalc -from $from -to $to } message]
    set report [sta::redirect_string_end]
    sta::set_debug arnoldi 0
    if {$failed} { fail $message }
    foreach line [split $report \n] {
      if {[regexp {^tridiagonal reduced matrix|^order \d+ n \d+$|^arnoldi: ctot=} $line]} {
        puts "debug $line"
      }
    }
  }
}

# both arcs of the driver must be in the report
set input_port [get_name [$input port]]
set output_port [get_name [$output port]]
foreach edge {^ v} {
  if {[string first "$input_port $edge -> $output_port $edge" $report] < 0} {
    fail "report_dcalc gave no $edge arc from $from to $to"
  }
}

# RESULTS
# wire delay and slew of every load on both edges, in seconds, at max
set scene [sta::cmd_scene]
foreach load $loads {
  set vertex [lindex [$load vertices] 0]
  set figures {}
  foreach rf {rise fall} edge {^ v} {
    set delay ""
    set iterator [$vertex in_edge_iterator]
    while {[$iterator has_next]} {
      set wire [$iterator next]
      if {[$wire role] ne "wire" || [get_full_name [[$wire from] pin]] ne $to} { continue }
      foreach arc [$wire timing_arcs] {
        if {[$arc to_edge] eq $edge} { set delay [$wire arc_delay $arc $scene max] }
      }
    }
    $iterator finish
    lappend figures $delay [$vertex slew $rf max]
  }
  puts "sink [get_full_name $load] $figures"
}
puts end

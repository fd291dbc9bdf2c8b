source [file join [file dirname [file normalize [info script]]] common.tcl]

# The converter's ladder driven by a 2 ns ramp. On a ramp this slow the 50%
# delay of an RC tree settles to its Elmore delay, 5.0 ps at f1 and 11.0 ps
# at f2, which must hold within 1%.
set folder [scratch_folder ladder_ngspice]
set netlist [file join $folder ladder.sp]
lassign [convert [list -out $netlist [file join $netsFolder ladder.spef]]] code output
if {![check [expr {$code == 0}] "converter on ladder.spef: exit $code\n$output"]} {
  finish ladder_ngspice
}

set deck [file join $folder ladder_ramp.sp]
write_text $deck "* ladder from the converter on a slow ramp
.include $netlist
xladder drv f1 f2 clk
vdrv drv 0 pwl(0 0 100p 0 2100p 1.8)
.control
set num_threads=1
tran 0.1p 2200p 0 0.5p
meas tran drv_half when v(drv)=0.9 rise=1
meas tran f1_half when v(f1)=0.9 rise=1
meas tran f2_half when v(f2)=0.9 rise=1
let delay_f1 = (f1_half - drv_half) * 1e12
let delay_f2 = (f2_half - drv_half) * 1e12
echo \"delay_f1_ps = \$&delay_f1\"
echo \"delay_f2_ps = \$&delay_f2\"
quit
.endc
.end
"
lassign [run [list ngspice -b $deck]] code output
check [expr {$code == 0}] "ngspice exit $code\n$output"
set complaints [lsearch -all -inline -regexp -nocase [split $output \n] {error|warning|failed}]
check [expr {[llength $complaints] == 0}] "ngspice reported:\n[join $complaints \n]"

foreach {pin elmore} {f1 5.0 f2 11.0} {
  if {![check [regexp "delay_${pin}_ps = (\\S+)" $output -> delay] "no delay at $pin in\n$output"]} {
    continue
  }
  if {![check [string is double -strict $delay] "delay at $pin is '$delay'"]} { continue }
  check [expr {abs($delay - $elmore) <= 0.01 * $elmore}] "50% delay at $pin is $delay ps, Elmore $elmore ps"
  puts "$pin: 50% delay $delay ps, Elmore $elmore ps"
}

file delete -force $folder
finish ladder_ngspice

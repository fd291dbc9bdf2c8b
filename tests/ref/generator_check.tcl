source [file join [file dirname [file normalize [info script]]] common.tcl]

set generator [file join $netsFolder generate.tcl]
set folder [scratch_folder generator_check]

proc generate {arguments} {
  return [run [list [info nameofexecutable] $::generator {*}$arguments]]
}

proc expect_check {want message} {
  lassign [generate [list -check -into $::folder]] code output
  if {$want eq "ok"} {
    check [expr {$code == 0}] "generate.tcl -check on an intact copy: exit $code\n$output"
  } else {
    check [expr {$code == 1 && [string first $message $output] >= 0}] \
        "generate.tcl -check: exit $code, expected 1 with '$message'\n$output"
  }
}

proc restore {} {
  file delete -force $::folder
  file mkdir $::folder
  foreach path [glob -directory $::netsFolder *.spef *.sp *.v cases.tsv] {
    file copy $path $::folder
  }
}

# fresh output equals the committed cases, file for file
set fresh [file join $folder fresh]
lassign [generate [list -into $fresh]] code output
check [expr {$code == 0}] "generate.tcl -into: exit $code\n$output"
set written [lsort [glob -nocomplain -tails -directory $fresh *]]
set committed [lsort [glob -nocomplain -tails -directory $netsFolder *.spef *.sp *.v cases.tsv]]
check [expr {$written eq $committed}] "generator writes {$written}, committed {$committed}"
foreach name $written {
  check [expr {[read_text [file join $fresh $name]] eq [read_text [file join $netsFolder $name]]}] \
      "$name differs from the committed copy"
}

restore
expect_check ok ""

# one changed value, one missing file, one stale file
set spef [file join $folder ladder.spef]
write_text $spef [string map {"2 f1:CLK f2:CLK 200" "2 f1:CLK f2:CLK 201"} [read_text $spef]]
expect_check fail "ladder.spef differs from the generator at line 30"

restore
file delete [file join $folder chain_10.v]
expect_check fail "chain_10.v is missing"

restore
write_text [file join $folder stale.sp] "* left from an older generator\n"
expect_check fail "stale.sp is not written by the generator"

file delete -force $folder
finish generator_check

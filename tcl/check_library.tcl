# wuwiredelay tcl/check_library.tcl: every committed full library against its report
if {[catch {flow_options tcl/check_library.tcl $argv {}} option]} {
  puts stderr $option
  exit 2
}
set failed 0
set libraries [lsort [glob -nocomplain lib/*/*.lib]]
if {[llength $libraries] == 0} {
  puts "library check: FAIL no committed library under lib/"
  exit 1
}
foreach liberty $libraries {
  set folder [file dirname $liberty]
  if {[file tail $folder] eq "sample"} continue
  set arguments [list -liberty $liberty -report $folder/report.txt -pending signoff/pending \
                   -netlists build/extracted -models build/models -cache build/cache]
  if {[file tail $folder] eq "tt"} {
    lappend arguments -sample lib/sample/wuwiredelay_sample_tt.lib
  }
  if {[catch {check_library {*}$arguments} verdict]} {
    puts $verdict
    puts "library check of $liberty: FAIL"
    set failed 1
  } else {
    puts $verdict
    puts "library check of $liberty: PASS"
  }
}
exit $failed

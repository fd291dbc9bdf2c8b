# Numbered errors that name the file and line, on copies of the committed
# report and library cut or garbled by this script under build/tcl_tests

source [file join [file dirname [info script]] attempt.tcl]

proc lines_of {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return [split [string trimright $text \n] \n]
}

proc write_lines {path lines} {
  file mkdir [file dirname $path]
  set handle [open $path w]
  puts $handle [join $lines \n]
  close $handle
}

set folder build/tcl_tests/file_errors
set report [lines_of lib/tt/report.txt]
set library [lines_of lib/sample/wuwiredelay_sample_tt.lib]
set pending signoff/pending
set sample lib/sample/wuwiredelay_sample_tt.lib

# REPORT
set columns [lsearch -glob $report "# table *"]
write_lines $folder/row_first.txt [lreplace $report $columns $columns]
attempt "check_interpolation -report $folder/row_first.txt -liberty $sample -pending $pending"

set row [lsearch -glob $report "table *"]
write_lines $folder/garbled_number.txt [lreplace $report $row $row [string map {" 9 10 " " 9 ten "} [lindex $report $row]]]
attempt "check_interpolation -report $folder/garbled_number.txt -liberty $sample -pending $pending"

write_lines $folder/unknown_kind.txt [linsert $report end "tables x y"]
attempt "check_interpolation -report $folder/unknown_kind.txt -liberty $sample -pending $pending"

# LIBRARY
set cut [expr {[llength $library] / 2}]
write_lines $folder/cut.lib [lrange $library 0 $cut]
attempt "check_interpolation -report lib/tt/report.txt -liberty $folder/cut.lib -pending $pending"

set related [lsearch -glob $library "*related_pin :*"]
write_lines $folder/no_related_pin.lib [lreplace $library $related $related]
attempt "check_interpolation -report lib/tt/report.txt -liberty $folder/no_related_pin.lib -pending $pending"

set brace [lsearch -glob $library "*cell_rise*"]
write_lines $folder/extra_brace.lib [linsert $library $brace "    \}"]
attempt "check_interpolation -report lib/tt/report.txt -liberty $folder/extra_brace.lib -pending $pending"

file delete -force $folder

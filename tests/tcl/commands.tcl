# Usage errors, -help and help of every command, as a new user meets them

source [file join [file dirname [info script]] attempt.tcl]

# COUNTS
set clkbuf sky130_fd_sc_hd__clkbuf_8
attempt "characterise_cells -cells $clkbuf -points -3"
attempt "characterise_cells -cells $clkbuf -points 0"
attempt "characterise_cells -cells $clkbuf -points 1000001"
attempt "characterise_cells -cells $clkbuf -jobs abc"
attempt "characterise_cells -cells $clkbuf -jobs 4x"
attempt "characterise_cells -cells $clkbuf -jobs 2.5"

# OPTIONS
attempt "characterise_cells -cells $clkbuf -bogus 1"
attempt "characterise_cells -cells $clkbuf -jobs"
attempt "characterise_cells -cells $clkbuf -jobs -points 3"
attempt "characterise_cells -cells $clkbuf -cells $clkbuf"
attempt "characterise_cells -jobs 2"
attempt "characterise_cells -cells $clkbuf stray"
attempt "characterise_cells -cells $clkbuf -progress yes"

# KIT, CORNER AND CELLS
attempt "characterise_cells -cells $clkbuf -kit nokit"
attempt "characterise_cells -cells $clkbuf -corner xx"
attempt "characterise_cells -cells nokit_cell"
attempt "characterise_cells -cells {}"
attempt "characterise_cells -cells {$clkbuf $clkbuf}"
attempt [list characterise_cells -cells "\{$clkbuf"]

# NUMBERS WITH UNITS
attempt "characterise_cells -cells $clkbuf -max_slew 1.5"
attempt "characterise_cells -cells $clkbuf -max_slew 1.5pF"
attempt "characterise_cells -cells $clkbuf -min_load 5ps"
attempt "characterise_cells -cells $clkbuf -min_slew 0ps"
attempt "characterise_cells -cells $clkbuf -min_slew 2ns"

# FILES AND FOLDERS
attempt "characterise_cells -cells $clkbuf -netlists tests/no_such_folder"
attempt "check_interpolation -report tests/no_such_report.txt -liberty lib/tt/wuwiredelay_tt.lib -pending signoff/pending"
attempt "check_library -liberty lib/tt/wuwiredelay_tt.lib -report lib/tt/report.txt"
attempt "check_second_bisection -liberty lib/tt/wuwiredelay_tt.lib -pending signoff/pending -steps 14"

# POINTS AND CHOICES
attempt "measure_arc_points -cells $clkbuf"
attempt "measure_arc_points -cells $clkbuf -at {{1e-11}}"
attempt "measure_arc_points -cells $clkbuf -at {{1e-11 abc}}"
attempt "measure_arc_points -cells $clkbuf -at {{1e-11 5e-16}} -settings older"

# WRITERS BEFORE A CHARACTERISATION
attempt "write_liberty"
attempt "write_liberty build/tcl_tests/a.lib"
attempt "write_verilog_models build/tcl_tests/verilog"
attempt "write_charz_report -liberty lib/tt/wuwiredelay_tt.lib -command x -commit y"

# NETS BEFORE ANY READ
attempt "report_net clk"
attempt "read_spef"
attempt "read_spef tests/no_such.spef"
attempt "read_spef -coupling_factor 2.5 tests/unit/test_spef.cpp"
attempt "read_spef -coupling_factor -1 tests/unit/test_spef.cpp"
attempt "read_liberty tests/no_such.lib"

# HELP
attempt "help"
attempt "help check_library"
attempt "help no_such_command"
foreach command {characterise_cells measure_arc_points write_liberty write_verilog_models write_charz_report
                 check_interpolation check_library check_cycle_energy check_second_bisection
                 read_liberty read_spef report_net} {
  attempt "$command -help"
}

# FLOW OPTIONS
attempt {flow_options demo {-count 3} {{-count count optional 1 "a count"}}}
attempt {flow_options demo {} {{-count count optional 1 "a count"} {-name text optional {} "a name"}}}
attempt {flow_options demo {-count 0} {{-count count optional 1 "a count"}}}
attempt {flow_options demo {} {{-count count required {} "a count"}}}
attempt {flow_options demo {} {{-count number2 optional 1 "a count"}}}
attempt {flow_options demo {} {{-count count sometimes 1 "a count"}}}
attempt {flow_options demo {} {{count count optional 1 "a count"}}}
attempt {flow_options demo {}}

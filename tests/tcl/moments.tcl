# report_moments and report_elmore on the synthetic cases, with the loads of
# the cases and of the committed Liberty

source [file join [file dirname [info script]] attempt.tcl]
fconfigure stdout -buffering line

# BEFORE ANY SPEF
attempt "report_elmore clk"

# LADDER, TREE AND MESH
attempt "read_spef tests/cases/nets/ladder.spef"
attempt "report_elmore clk"
attempt "report_moments clk -order 6"
attempt "read_spef tests/cases/nets/mesh_loops.spef"
attempt "report_elmore clk"
attempt "read_liberty lib/tt/wuwiredelay_tt.lib"
attempt "report_elmore clk -edge rise"
attempt "report_elmore clk -edge fall"

# ISLAND, LUMPED AND DRIVER COUPLING
foreach name {island_mesh lumped driver_coupling} {
  attempt "read_spef tests/cases/nets/$name.spef"
  attempt "report_moments clk -order 3"
}

# WRONG USE
attempt "report_elmore nope"
attempt "report_moments clk -order 65"
attempt "report_moments clk -order 0"
attempt "report_moments clk -edge up"

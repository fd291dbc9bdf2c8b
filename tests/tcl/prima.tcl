# report_prima on the synthetic cases, with the loads of the cases and of the
# committed Liberty

source [file join [file dirname [info script]] attempt.tcl]
fconfigure stdout -buffering line

# BEFORE ANY SPEF
attempt "report_prima clk"

# LADDER WITH ITS OWN LOADS
attempt "read_spef tests/cases/nets/ladder.spef"
attempt "report_prima clk"
attempt "report_prima clk -order 3"

# WRONG USE
attempt "report_prima nope"
attempt "report_prima clk -order 0"
attempt "report_prima clk -order 4"
attempt "report_prima clk -edge up"
attempt "report_prima clk -kit nokit"

# SAME-NET COUPLING AT THE DRIVER, BOTH EDGES WITH LIBERTY LOADS
attempt "read_liberty lib/tt/wuwiredelay_tt.lib"
attempt "read_spef tests/cases/nets/driver_coupling.spef"
attempt "report_prima clk"
attempt "report_prima clk -edge fall"

# MESH
attempt "read_spef tests/cases/nets/mesh_grid.spef"
attempt "report_prima clk"

# ISLAND
# From order 7 on, the last Krylov columns of this net carry the rounding of
# the earlier ones, so their eigenvalues differ from one build to the next.
attempt "read_spef tests/cases/nets/island_mesh.spef"
attempt "report_prima clk -highest 6"
attempt "report_prima clk -highest 6 -order 7"
attempt "report_prima clk -highest 9"

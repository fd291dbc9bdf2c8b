# read_spef and report_net on the synthetic cases and on broken files, with
# and without the sink loads of the committed Liberty

source [file join [file dirname [info script]] attempt.tcl]
fconfigure stdout -buffering line

# CASES
attempt "read_spef tests/cases/nets/ladder.spef"
attempt "report_net clk"
attempt "read_spef tests/cases/nets/ladder_kohm.spef"
attempt "report_net clk"
foreach name {island_mesh island_link_0p9 island_link_1p1 island_driver driver_coupling milliohm lumped
              floating_part mesh_loops} {
  attempt "read_spef tests/cases/nets/$name.spef"
  attempt "report_net clk"
}

# COUPLING FACTOR
foreach factor {0 1 2} {
  attempt "read_spef -coupling_factor $factor tests/cases/nets/coupled_pair.spef"
  foreach net {clk[0] clk[1]} { attempt [list report_net $net] }
}

# LIBERTY LOADS AND A NAME MAP
attempt "read_liberty lib/tt/wuwiredelay_tt.lib"
attempt "read_spef tests/cases/spef/openrcx_style.spef"
foreach net {clk clknet_0_clk clknet_1_0__leaf_clk} { attempt "report_net $net" }
attempt "report_net *3"

# READING ERRORS
foreach name {negative_value non_finite_value unknown_unit no_driver ends_inside_net undeclared_node open_pin} {
  attempt "read_spef tests/cases/spef/errors/$name.spef"
}
attempt "read_spef tests/cases/nets/open_pin.spef"

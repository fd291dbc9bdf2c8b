meas tran qvdd_e{{e}} integ i(vvpwr) from={{start}} to={{end}}
meas tran qvpb_e{{e}} integ i(vvpb) from={{start}} to={{end}}
meas tran ivdd_e{{e}} avg i(vvpwr) from={{quiet_from}} to={{quiet_to}}
meas tran ivpb_e{{e}} avg i(vvpb) from={{quiet_from}} to={{quiet_to}}
meas tran ipeak_e{{e}} min i(vvpwr) from={{start}} to={{end}}
meas tran iend_e{{e}} find i(vvpwr) at={{settled_at}}
meas tran imax_e{{e}} max i(vvpwr) from={{start}} to={{end}}

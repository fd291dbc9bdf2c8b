meas tran delay_e{{e}} trig v({{related}}) val={{v_in}} {{in_dir}}=1 td={{start}} targ v({{output}}) val={{v_out}} {{out_dir}}=1 td={{start}}
meas tran slew_e{{e}} trig v({{output}}) val={{v_first}} {{out_dir}}=1 td={{start}} targ v({{output}}) val={{v_second}} {{out_dir}}=1 td={{start}}
meas tran qvdd_e{{e}} integ i(vvpwr) from={{start}} to={{end}}
meas tran qvpb_e{{e}} integ i(vvpb) from={{start}} to={{end}}
meas tran ivdd_e{{e}} avg i(vvpwr) from={{quiet_from}} to={{quiet_to}}
meas tran ivpb_e{{e}} avg i(vvpb) from={{quiet_from}} to={{quiet_to}}
meas tran ipeak_e{{e}} min i(vvpwr) from={{start}} to={{end}}
meas tran iend_e{{e}} find i(vvpwr) at={{settled_at}}

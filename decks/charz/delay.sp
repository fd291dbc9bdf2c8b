meas tran delay_e{{e}} trig v({{related}}) val={{v_in}} {{in_dir}}=1 td={{start}} targ v({{output}}) val={{v_out}} {{out_dir}}=1 td={{start}}
meas tran slew_e{{e}} trig v({{output}}) val={{v_first}} {{out_dir}}=1 td={{start}} targ v({{output}}) val={{v_second}} {{out_dir}}=1 td={{start}}

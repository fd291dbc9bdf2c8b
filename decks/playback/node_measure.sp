  * {{label}}: {{pin}}
  meas tran measured_{{label}}_rise_delay trig v(in) val={{input_rise}} rise=1 targ v({{rise_node}}) val={{target_rise}} rise=1
  meas tran measured_{{label}}_rise_slew trig v({{rise_node}}) val={{lower_rise}} rise=1 targ v({{rise_node}}) val={{upper_rise}} rise=1
  meas tran measured_{{label}}_fall_delay trig v(in) val={{input_fall}} fall=1 targ v({{fall_node}}) val={{target_fall}} fall=1
  meas tran measured_{{label}}_fall_slew trig v({{fall_node}}) val={{upper_fall}} fall=1 targ v({{fall_node}}) val={{lower_fall}} fall=1
  meas tran measured_{{label}}_high find v({{rise_node}}) at=$&rise_end
  meas tran measured_{{label}}_low find v({{fall_node}}) at=$&fall_end
  let {{label}}_rise_delay = measured_{{label}}_rise_delay
  let {{label}}_rise_slew = measured_{{label}}_rise_slew / {{derate}}
  let {{label}}_fall_delay = measured_{{label}}_fall_delay
  let {{label}}_fall_slew = measured_{{label}}_fall_slew / {{derate}}
  let {{label}}_high = measured_{{label}}_high
  let {{label}}_low = measured_{{label}}_low
  print {{label}}_rise_delay {{label}}_rise_slew {{label}}_fall_delay {{label}}_fall_slew {{label}}_high {{label}}_low

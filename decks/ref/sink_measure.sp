  * sink {{sink}}: {{pin}}
  meas tran measured_rise_delay_{{sink}} trig v(rise_{{driver}}) val={{driver_rise}} rise=1 targ v(rise_{{port}}) val={{sink_rise}} rise=1
  meas tran measured_rise_slew_{{sink}} trig v(rise_{{port}}) val={{lower_rise}} rise=1 targ v(rise_{{port}}) val={{upper_rise}} rise=1
  meas tran measured_fall_delay_{{sink}} trig v(fall_{{driver}}) val={{driver_fall}} fall=1 targ v(fall_{{port}}) val={{sink_fall}} fall=1
  meas tran measured_fall_slew_{{sink}} trig v(fall_{{port}}) val={{upper_fall}} fall=1 targ v(fall_{{port}}) val={{lower_fall}} fall=1
  let rise_delay_{{sink}} = measured_rise_delay_{{sink}}
  let rise_slew_{{sink}} = measured_rise_slew_{{sink}} / {{derate}}
  let fall_delay_{{sink}} = measured_fall_delay_{{sink}}
  let fall_slew_{{sink}} = measured_fall_slew_{{sink}} / {{derate}}
  print rise_delay_{{sink}} rise_slew_{{sink}} fall_delay_{{sink}} fall_slew_{{sink}}

meas tran rise_charge integ i(v{{pin}}) from={{rise_from}} to={{rise_to}}
meas tran fall_charge integ i(v{{pin}}) from={{fall_from}} to={{fall_to}}

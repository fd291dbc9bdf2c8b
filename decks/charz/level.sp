meas tran level_{{n}} find v({{pin}}) at={{time}}

library (no_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (buffer_only) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (X) { direction : output; function : "A"; }
  }
}

library (tact_ring_range) {
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (c1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.0017, 0.0025);
      fall_capacitance : 0.0019;
      fall_capacitance_range (0.0016, 0.0024);
    }
    pin (B) {
      direction : input;
      capacitance : 0.0030;
      rise_capacitance : 0.0031;
    }
  }
}

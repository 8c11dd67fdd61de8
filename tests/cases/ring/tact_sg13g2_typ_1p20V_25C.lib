/* Two sg13g2 ring cells with made-up pin values, for the ring summary test */
library (tact_sg13g2_typ_1p20V_25C) {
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
  cell (sg13g2_inv_1) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0029;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0028;
    }
  }
  cell (sg13g2_a221oi_1) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+(B1*B2)+C1)";
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0030;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0030;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0027;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0026;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0027;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0026;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.0027;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0026;
    }
    pin (C1) {
      direction : input;
      capacitance : 0.0027;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0026;
    }
  }
}

/* ---------------------------------------------------------------------------
   garbled.lib
   Other kit with an unclosed function in a cell unlike every audited one
   --------------------------------------------------------------------------- */
library (tact_match_garbled) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise      : 50;
  input_threshold_pct_fall      : 50;
  output_threshold_pct_rise     : 50;
  output_threshold_pct_fall     : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;

  cell (right_nor2_1) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
    }
  }

  cell (right_xor2_1) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A*!B)+(!A*B";
    }
  }
}

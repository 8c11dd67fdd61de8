/* rise_transition has four rows for three index_1 entries */
library ("tact_rows") {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (tact_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 1.263");
    index_2 ("0.001, 0.039, 0.3");
  }

  cell ("sg13g2_inv_1") {
    area : 5.4432;
    pin ("A") {
      direction : input;
      capacitance : 0.0029;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tact_delay_3x3) {
          index_1 ("0.0186, 0.174, 1.263");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.0206, 0.128, 0.849", \
            "0.0495, 0.211, 0.937", \
            "0.0905, 0.509, 1.53" \
          );
        }
        rise_transition (tact_delay_3x3) {
          index_1 ("0.0186, 0.174, 1.263");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.0126, 0.163, 1.21", \
            "0.0404, 0.183, 1.21", \
            "0.134, 0.424, 1.36", \
            "0.215, 0.63, 1.67" \
          );
        }
        cell_fall (tact_delay_3x3) {
          index_1 ("0.0186, 0.174, 1.263");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.0199, 0.107, 0.682", \
            "0.0504, 0.196, 0.781", \
            "0.107, 0.493, 1.41" \
          );
        }
        fall_transition (tact_delay_3x3) {
          index_1 ("0.0186, 0.174, 1.263");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.0104, 0.122, 0.903", \
            "0.0359, 0.15, 0.903", \
            "0.126, 0.376, 1.11" \
          );
        }
      }
    }
  }
}

/* ---------------------------------------------------------------------------
   cells.lib
   Audit step test library in ps and fF
   ---------------------------------------------------------------------------
   Every shipped capacitance differs, so a swapped edge or pin shows. The
   three-state output Z ships capacitance alone, as sky130 ebufn_4 Z does. */
library (tact_audit_cells) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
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

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 5");
  }

  cell (shift_inv_1) {
    area : 4;
    pin (A) {
      direction : input;
      capacitance : 2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("11, 15, 24", \
                  "14, 19, 29", \
                  "20, 26, 38");
        }
        cell_fall (delay_3x3) {
          values ("7, 10, 18", \
                  "9, 13, 22", \
                  "13, 18, 29");
        }
      }
    }
  }

  cell (audit_nor2) {
    area : 3;
    pin (A) {
      direction : input;
      capacitance : 2.25;
      rise_capacitance : 2.5;
      fall_capacitance : 2.0;
    }
    pin (B) {
      direction : input;
      capacitance : 2.9;
      rise_capacitance : 3.0;
      fall_capacitance : 2.8;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
    }
  }

  cell (audit_ebufn) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 1.9;
      rise_capacitance : 2.0;
      fall_capacitance : 1.8;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 4.1;
      rise_capacitance : 4.4;
      fall_capacitance : 3.8;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 5.2;
    }
  }
}

/* ---------------------------------------------------------------------------
   harness.lib
   Harness test library with sg13g2 driver
   ---------------------------------------------------------------------------
   The thresholds differ by edge on purpose, so that a swapped edge in the
   harness moves a crossing. sg13g2_inv_1 is the kit's cell reduced to its
   pins and function. */
library (tact_harness) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise      : 45;
  input_threshold_pct_fall      : 55;
  output_threshold_pct_rise     : 60;
  output_threshold_pct_fall     : 40;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 25;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 75;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : tact_harness_typ;
  operating_conditions (tact_harness_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }

  /* Made-up 2x2 driver tables, every corner different, which set the end of
     the fine step (tact_nor2 A: 206 ps rising, 190 ps falling) */
  lu_table_template (driver_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08");
    index_2 ("0.001, 0.010");
  }

  /* Driver and output load */
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (driver_2x2) {
          values ("0.015, 0.060", "0.025, 0.075");
        }
        cell_fall (driver_2x2) {
          values ("0.012, 0.050", "0.020, 0.062");
        }
        rise_transition (driver_2x2) {
          values ("0.020, 0.110", "0.030, 0.120");
        }
        fall_transition (driver_2x2) {
          values ("0.016, 0.090", "0.024, 0.100");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00286745;
      rise_capacitance : 0.0029192;
      fall_capacitance : 0.00281571;
    }
  }

  /* Linear capacitors, 5 fF on A and 3 fF on Z */
  cell (tact_linear_cap) {
    area : 1;
    pin (A) {
      direction : "input";
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "1";
      capacitance : 0.003;
    }
  }

  /* Output checks, netlist ports only */
  cell (tact_nor2) {
    area : 2;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!(A|B)";
    }
  }

  cell (tact_nand2) {
    area : 2;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }

  /* Three-state buffer, off while TE_B is high */
  cell (tact_ebufn) {
    area : 4;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.005;
    }
  }

  /* D flip-flop with a clear, rising edge of CLK */
  cell (tact_dffr) {
    area : 6;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
}

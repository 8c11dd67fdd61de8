/* ---------------------------------------------------------------------------
   states.lib
   Small cells for state enumeration
   --------------------------------------------------------------------------- */
library (tact_states) {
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

  cell (tact_nor2) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!(A|B)"; }
  }

  /* Sum and carry, so A switches S in every state */
  cell (tact_half_adder) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (CO) { direction : output; function : "(A&B)"; }
    pin (S) { direction : output; function : "(A^B)"; }
  }

  /* B is listed as an input but Y never depends on it */
  cell (tact_ignores_b) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A"; }
  }

  /* One sensitizing state out of four for A */
  cell (tact_ao21) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (C) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "(A&B)|C"; }
  }

  cell (tact_no_function) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; }
  }

  cell (tact_garbled) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "(A&|B"; }
  }

  /* Scan flip-flop of the same function as a kit's, with a clear */
  cell (tact_sdffr) {
    ff (IQ, IQN) {
      next_state : "(D&!SCE)|(SCD&SCE)";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.002; }
    pin (SCD) { direction : input; capacitance : 0.002; }
    pin (SCE) { direction : input; capacitance : 0.002; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (Q_N) { direction : output; function : "IQN"; }
  }

  /* Clocked on two pins, which the sequence cannot drive */
  cell (tact_gated_ff) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "(CLK&EN)";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (EN) { direction : input; capacitance : 0.002; }
    pin (Q) { direction : output; function : "IQ"; }
  }

  /* Output that names a pin in place of a state */
  cell (tact_ff_output_names_pin) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) { direction : output; function : "D"; }
  }

  /* next_state that no input level can set high */
  cell (tact_ff_stuck) {
    ff (IQ, IQN) {
      next_state : "(D&!D)";
      clocked_on : "CLK";
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}

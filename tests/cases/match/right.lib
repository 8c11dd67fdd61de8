/* ---------------------------------------------------------------------------
   right.lib
   Other kit for the counterpart tests, in sg13g2 spelling
   ---------------------------------------------------------------------------
   inv_8 equals nor2 with B tied low at the same drive as left_nor2_8, and
   sdfrbp_1 has an extra output. The cells from dlhq_1 on are not plain and
   must be passed over. The test_cell of sdfrbpq_1 holds another next_state,
   which the reader does not keep. */
library (tact_match_right) {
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

  cell (right_nor2_2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
    }
  }

  cell (right_inv_8) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }

  cell (right_mux2_1) {
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (S) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A0*!S)+(A1*S)";
    }
  }

  cell (right_ebufn_4) {
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }

  cell (right_einvn_4) {
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
    }
  }

  cell (right_sdfrbpq_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (SCD) { direction : input; }
    pin (SCE) { direction : input; }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
    }
    test_cell () {
      pin (Q) {
        direction : output;
        function : "IQ";
      }
      pin (CLK) { direction : input; }
      pin (D) { direction : input; }
      pin (RESET_B) { direction : input; }
      ff (IQ,IQN) {
        clear : "!RESET_B";
        clocked_on : "CLK";
        next_state : "D";
      }
    }
  }

  cell (right_sdfrbp_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (SCD) { direction : input; }
    pin (SCE) { direction : input; }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
    }
  }

  cell (right_dlhq_1) {
    pin (D) { direction : input; }
    pin (GATE) { direction : input; }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }

  cell (right_lgcp_1) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (CLK) { direction : input; }
    pin (GATE) { direction : input; }
    pin (GCLK) {
      direction : output;
      state_function : "CLK * int_GATE";
    }
    pin (int_GATE) { direction : internal; }
    statetable ("CLK GATE", "int_GATE") {
      table : "L H : - : H, L L : - : L, H - : - : N";
    }
  }

  cell (right_sighold) {
    pin (SH) { direction : inout; }
  }

  cell (right_fill_1) {
    area : 1;
  }

  cell (right_tiehi) {
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
}

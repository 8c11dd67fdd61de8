/* ---------------------------------------------------------------------------
   left.lib
   Audited cells for the counterpart tests, in sky130 spelling
   --------------------------------------------------------------------------- */
library ("tact_match_left") {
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
  nom_voltage : 1.8;

  cell ("left_nor2_8") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
    }
  }

  cell ("left_mux2i_2") {
    pin ("A0") { direction : "input"; }
    pin ("A1") { direction : "input"; }
    pin ("S") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!S) | (!A1&S)";
    }
  }

  cell ("left_ebufn_4") {
    pin ("A") { direction : "input"; }
    pin ("TE_B") { direction : "input"; }
    pin ("Z") {
      direction : "output";
      function : "(A)";
      three_state : "(TE_B)";
    }
  }

  cell ("left_sdfxtp_1") {
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") { direction : "input"; }
    pin ("D") { direction : "input"; }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
    pin ("SCD") { direction : "input"; }
    pin ("SCE") { direction : "input"; }
  }

  cell ("left_dlxtp_1") {
    latch ("IQ","IQ_N") {
      enable : "GATE";
      data_in : "D";
    }
    pin ("D") { direction : "input"; }
    pin ("GATE") { direction : "input"; }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }

  cell ("left_buf_1") {
    pin ("A") { direction : "input"; }
    pin ("X") {
      direction : "output";
      function : "(A)";
    }
  }

  cell ("left_nand2_3") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
    }
  }

  cell ("left_nand2_4") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
    }
  }

  cell ("left_nand2_6") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
    }
  }
}

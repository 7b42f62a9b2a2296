/* Small Liberty for kit-gaps tests */
library (kit_gaps_small) {
  // units and a string that holds separators
  time_unit : "1ns";
  revision : "$Revision: 1.0 $";
  comment : "braces { } ; and // stay inside a string";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (small_dfrbp_1) {
    area : 30.0;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          values ( \
            "0.10, 0.20", \
            "0.30, 0.40" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (small_dfrbpq_1) {
    area : 40.0;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  /* a set flip-flop the library bars from use */
  cell (small_dfsbp_1) {
    area : 20.0;
    dont_use : true;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (SET_B) { direction : input; }
    ff (IQ,IQN) {
      preset : "!SET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (small_dlhq_1) {
    area : 15.0;
    pin (Q) { direction : output; function : "IQ"; }
    pin (GATE) { direction : input; }
    pin (D) { direction : input; }
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
  cell (small_and2_1) {
    area : 9.0;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) { direction : output; function : "(A*B)"; }
  }
  cell (small_and2_2) {
    area : 11.0;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) { direction : output; function : "A B"; }
  }
  cell (small_mux2_1) {
    area : 12.0;
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (S) { direction : input; }
    pin (X) { direction : output; function : "(!S*A0)+(S*A1)"; }
  }
  cell (small_buf_2) {
    area : 3.0;
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (small_buf_4) {
    area : 8.0;
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (small_ebufn_4) {
    area : 1.0;
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z) { direction : output; function : "A"; three_state : "TE_B"; }
  }
}

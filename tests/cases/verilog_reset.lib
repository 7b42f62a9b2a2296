/* Small Liberty for Verilog writer tests: a made-up flip-flop with enable and low-active reset */
library (verilog_reset) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.2");
    index_2 ("0.05, 0.2");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.2");
  }
  cell (small_edfrq_1) {
    area : 30.0;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.10, 0.20", "0.20, 0.30"); }
        cell_fall (delay_2x2) { values ("0.10, 0.20", "0.20, 0.30"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.15, 0.25", "0.25, 0.35"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.12, 0.22", "0.22, 0.32"); }
        cell_fall (delay_2x2) { values ("0.12, 0.22", "0.22, 0.32"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_rise (delay_2x2) { values ("0.18, 0.28", "0.28, 0.38"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) { values ("0.02, 0.02", "0.02, 0.02"); }
      }
    }
    pin (EN) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.06, 0.06", "0.06, 0.06"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) { values ("0.04, 0.04", "0.04, 0.04"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) { values ("0.07, 0.07", "0.07, 0.07"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) { values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) { values ("0.20, 0.30"); }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(EN*D)+(!EN*IQ)";
    }
  }
}

/* Small Liberty for Verilog writer tests: a made-up flip-flop with an active-high enable */
library (verilog_enable) {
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
    index_1 ("0.02, 0.2");
    index_2 ("0.05, 0.15");
  }
  cell (small_edfq_1) {
    area : 25.0;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(D&EN)|(IQ&!EN)";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.30, 0.40", "0.40, 0.50"); }
        cell_fall (delay_2x2) { values ("0.32, 0.42", "0.42, 0.52"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      nextstate_type : "data";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("0.180, 0.180", "0.180, 0.180"); }
        fall_constraint (constraint_2x2) { values ("0.160, 0.160", "0.160, 0.160"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("-0.050, -0.050", "-0.050, -0.050"); }
        fall_constraint (constraint_2x2) { values ("-0.070, -0.070", "-0.070, -0.070"); }
      }
    }
    pin (EN) {
      direction : input;
      nextstate_type : "load";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("0.150, 0.170", "0.190, 0.210"); }
        fall_constraint (constraint_2x2) { values ("0.200, 0.220", "0.240, 0.260"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.070, 0.090", "0.110, 0.130"); }
        fall_constraint (constraint_2x2) { values ("0.020, 0.040", "0.060, 0.080"); }
      }
    }
  }
}

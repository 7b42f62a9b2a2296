/* Small Liberty for Verilog writer tests: a made-up pulsed flip-flop */
library (verilog_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.05, 0.15");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.1, 0.2");
  }
  cell (small_pdfq_1) {
    area : 20.0;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03");
          values ( \
            "0.10, 0.20", \
            "0.14, 0.26", \
            "0.22, 0.38" \
          );
        }
        /* indexes from the template */
        cell_fall (delay_3x2) {
          values ("0.09, 0.17", "0.12, 0.22", "0.18, 0.30");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.080, 0.090, 0.120");
        }
        fall_constraint (scalar) {
          values ("0.110");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.030, -0.050", "0.010, -0.020");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.020, -0.045", "0.030, 0.000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.060, 0.080", "0.040, 0.070");
        }
        fall_constraint (constraint_2x2) {
          values ("0.050, 0.060", "0.030, 0.050");
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}

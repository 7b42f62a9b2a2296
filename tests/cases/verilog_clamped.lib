/* Small Liberty for Verilog writer tests: indexes that do not reach the kit's index point */
library (verilog_clamped) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.4");
    index_2 ("0.03, 0.06");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.2, 0.4");
  }
  lu_table_template (width_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.3, 0.5");
  }
  cell (small_pdfq_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        /* both indexes above the point */
        cell_rise (delay_2x2) {
          values ("0.30, 0.25", "0.40, 0.50");
        }
        /* both indexes below the point */
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.01");
          values ("0.11, 0.15", "0.19, 0.13");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.150, 0.100");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* related pin index above the point */
        rise_constraint (constraint_2x2) {
          values ("-0.040, 0.020", "0.060, 0.090");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.045");
        }
      }
    }
  }
}

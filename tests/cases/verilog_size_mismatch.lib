/* Liberty for Verilog writer tests: cell_fall has three numbers in a row of a 3x2 table */
library (verilog_size_mismatch) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.01, 0.03");
  }
  cell (small_pdfq_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          values ("0.10, 0.20", "0.14, 0.26", "0.22, 0.38");
        }
        cell_fall (delay_3x2) {
          values ("0.09, 0.17", "0.12, 0.22, 0.25", "0.18, 0.30");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
  }
}

/* Liberty for Verilog writer tests: Q has no rising_edge arc */
library (verilog_no_arc) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (small_pdfq_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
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

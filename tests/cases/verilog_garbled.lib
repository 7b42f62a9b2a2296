/* Garbled Liberty for Verilog writer tests: pin (Q) is never closed */
library (verilog_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (small_pdfq_1) {
    pin (Q) {
      direction : output;
    pin (CLK) {
      direction : input;
    }
  }
}

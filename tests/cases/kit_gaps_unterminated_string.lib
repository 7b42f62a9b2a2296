/* Garbled Liberty for kit-gaps tests: a string with no closing quote */
library (garbled) {
  cell (a) {
    area : 1.0;
    pin (Q) {
      direction : output;
      function : "IQ;
    }
  }
}

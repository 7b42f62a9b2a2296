/* Garbled Liberty for kit-gaps tests: pin (D) of cell a is never closed */
library (garbled) {
  cell (a) {
    area : 1.0;
    pin (D) {
      direction : input;
  }
  cell (b) {
    area : 2.0;
  }
}

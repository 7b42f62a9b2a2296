/* Garbled Liberty for kit-gaps tests: an attribute with no colon */
library (garbled) {
  cell (a) {
    area 1.0;
  }
}

/* Garbled Liberty for kit-gaps tests: the library is never closed */
library (garbled) {
  cell (a) {
    area : 1.0;
  }

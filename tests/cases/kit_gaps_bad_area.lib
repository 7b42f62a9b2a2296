/* Garbled Liberty for kit-gaps tests: an area that is not a number */
library (garbled) {
  cell (a) {
    area : large;
  }
}

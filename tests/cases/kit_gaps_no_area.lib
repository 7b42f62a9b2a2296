/* Garbled Liberty for kit-gaps tests: a cell with no area */
library (garbled) {
  cell (a) {
    area : 1.0;
  }
  cell (b) {
    cell_footprint : "b";
  }
}

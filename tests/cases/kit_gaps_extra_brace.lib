/* Garbled Liberty for kit-gaps tests: one closing brace too many */
library (garbled) {
  cell (a) {
    area : 1.0;
  }
  }
  cell (b) {
    area : 2.0;
  }
}

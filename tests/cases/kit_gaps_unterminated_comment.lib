/* Garbled Liberty for kit-gaps tests: a comment with no end */
library (garbled) {
  /* this comment is never closed
  cell (a) {
    area : 1.0;
  }
}

/* Garbled Liberty for kit-gaps tests: cells with no library group */
cell (a) {
  area : 1.0;
}

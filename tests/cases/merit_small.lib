/* a small Liberty of one flip-flop for the merit and datasheet tests; the capital words are filled in */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (CELL) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("CELL_RISE"); }
        cell_fall (scalar) { values ("CELL_FALL"); }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("HOLD_RISE"); }
        fall_constraint (scalar) { values ("HOLD_FALL"); }
      }
    }
  }
}

/* a small Liberty of one enable flip-flop for the comparison bench's tests; the capital words are filled in */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (CELL) {
    area : AREA;
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.36"); }
        cell_fall (scalar) { values ("0.35"); }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("HOLD_D"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
    }
    pin (EN) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("HOLD_EN"); }
      }
    }
  }
}

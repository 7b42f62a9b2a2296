/* a small Liberty of the enable cell for the datasheet tests: setup and hold of D and EN */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ilseq_edfq_1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.206"); }
        fall_constraint (scalar) { values ("0.15"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.04"); }
        fall_constraint (scalar) { values ("-0.02"); }
      }
    }
    pin (EN) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.12"); }
        fall_constraint (scalar) { values ("0.18"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.06"); }
        fall_constraint (scalar) { values ("0.09"); }
      }
    }
  }
}

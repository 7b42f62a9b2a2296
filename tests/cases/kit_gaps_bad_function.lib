/* Garbled Liberty for kit-gaps tests: a next_state that cannot be read */
library (garbled) {
  cell (a_1) {
    area : 1.0;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(D +";
    }
  }
}

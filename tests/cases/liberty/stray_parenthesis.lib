/* Stray parenthesis in a pin */
library (phase_garbled) {
  time_unit : "1ns";
  cell (STAGE_P) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "B1 | (A1 & A2)";
    }
    pin (X) {
      direction : output;
      function : "IQ";
    }
    pin (A1, A2) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.01"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
      }
    }
    pin (B1) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ( \
            "0.02" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
  cell (STAGE_N) {
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "A";
    }
    pin (A) {
      direction : input; )
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
  cell (INVERTER) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
}

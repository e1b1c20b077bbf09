/* Two ANT stages and an inverter */
library (phase_good) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (STAGE_P) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "B1 | (A1 & A2)";
    }
    pin (X) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.02"); }
        cell_fall (scalar) { values ("0.04"); }
        fall_transition (scalar) { values ("0.02"); }
      }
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
        rise_constraint (scalar) { values ("-0.1"); }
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
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("-0.03"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.1"); }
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
    pin (Y) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.02"); }
      }
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.01"); }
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

/* ANTP_BUF clocked on the falling edge */
library (phase_table_edge) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (ANTP_BUF) {
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "A";
    }
    pin (X) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.02"); }
        cell_fall (scalar) { values ("0.04"); }
        fall_transition (scalar) { values ("0.02"); }
      }
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.01"); }
        fall_constraint (scalar) { values ("-0.07"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.1"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
}

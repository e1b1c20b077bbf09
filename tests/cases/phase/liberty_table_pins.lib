/* ANTP_AO21 without its B1 pin */
library (phase_table_pins) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (ANTP_AO21) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "A1 & A2";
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
        fall_constraint (scalar) { values ("-0.07"); }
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
}

/* Constraint test case: ANTP_BUF setup rise as a table over the data pin's transition */
library (ant_constraints_tt) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (ANTN_BUF) {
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
        rise_transition (clock_1x2) {
          index_1 ("0.0186");
          index_2 ("0.001, 0.0312");
          values ("0.031, 0.052");
        }
        fall_transition (clock_1x2) {
          index_1 ("0.0186");
          index_2 ("0.001, 0.0312");
          values ("0.044, 0.021");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.232;
      min_pulse_width_low : 0.641;
    }
    pin (A) {
      direction : input;
      max_transition : 0.52;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.003");
        }
        fall_constraint (scalar) {
          values ("-0.069");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.21");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("0.332");
        }
      }
    }
  }
  cell (ANTP_BUF) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "A";
    }
    pin (X) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (clock_1x2) {
          index_1 ("0.0186");
          index_2 ("0.001, 0.0312");
          values ("0.031, 0.052");
        }
        fall_transition (clock_1x2) {
          index_1 ("0.0186");
          index_2 ("0.001, 0.0312");
          values ("0.044, 0.021");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.272;
      min_pulse_width_low : 0.229;
    }
    pin (A) {
      direction : input;
      max_transition : 0.52;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2) {
          index_1 ("0.0186, 0.52");
          values ("0.005, 0.2");
        }
        fall_constraint (scalar) {
          values ("-0.073");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.114");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.169");
        }
      }
    }
  }
}

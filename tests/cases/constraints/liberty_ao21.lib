/* Constraint test case: ANTP_AO21 at tt, data pins in the order B1, A2, A1 */
library (ant_constraints_tt) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (ANTP_AO21) {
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
      min_pulse_width_high : 0.281;
      min_pulse_width_low : 0.241;
    }
    pin (B1) {
      direction : input;
      max_transition : 0.52;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.013");
        }
        fall_constraint (scalar) {
          values ("-0.073");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.113");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.187");
        }
      }
    }
    pin (A2) {
      direction : input;
      max_transition : 0.52;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.012");
        }
        fall_constraint (scalar) {
          values ("-0.072");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.112");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.188");
        }
      }
    }
    pin (A1) {
      direction : input;
      max_transition : 0.52;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.011");
        }
        fall_constraint (scalar) {
          values ("-0.071");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.111");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.189");
        }
      }
    }
    pin (X) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
      }
    }
  }
}

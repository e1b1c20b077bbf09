/* Constraint test case: ANTP_AO21 at tt, data pins in the order B1, A2, A1 */
library (ant_constraints_tt) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (ANTP_AO21) {
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.281;
      min_pulse_width_low : 0.241;
    }
    pin (B1) {
      direction : input;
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
        fall_constraint (scalar) {
          values ("-3.813");
        }
      }
    }
    pin (A2) {
      direction : input;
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
        fall_constraint (scalar) {
          values ("-3.812");
        }
      }
    }
    pin (A1) {
      direction : input;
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
        fall_constraint (scalar) {
          values ("-3.811");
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

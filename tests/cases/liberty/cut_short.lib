/* Constraint test case: the library is cut inside ANTP_BUF */
library (ant_constraints_tt) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (ANTN_BUF) {
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.232;
      min_pulse_width_low : 0.641;
    }
    pin (A) {
      direction : input;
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
        fall_constraint (scalar) {
          values ("-3.668");
        }
      }
    }
  }
  cell (ANTP_BUF) {
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.272;
      min_pulse_width_low : 0.229;
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        
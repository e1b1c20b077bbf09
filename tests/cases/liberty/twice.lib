/* Groups given twice where one is expected */
library (twice) {
  time_unit : "1ns";
  cell (ANTP_BUF) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.005");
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
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.006");
        }
      }
    }
  }
  cell (CKINV2) {
    area : 9.6768;
  }
  cell (CKINV2) {
    area : 9.6768;
  }
  cell (TAP) {
    pin (VDD, VSS) {
      direction : inout;
    }
  }
}

/* An attribute without its semicolon before the closing brace */
library (no_semicolon) {
  time_unit : "1ns";
  cell (CKINV2) {
    area : 9.6768
  }
}

/* An attribute without its value */
library (no_value) {
  time_unit : "1ns";
  cell (CKINV2) {
    area : ;
  }
}

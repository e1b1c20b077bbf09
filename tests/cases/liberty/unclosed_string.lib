/* A string without its closing quote */
library (open_string) {
  time_unit : "1ns";
  comment : "ugant;
  cell (CKINV2) {
    area : 9.6768;
  }
}

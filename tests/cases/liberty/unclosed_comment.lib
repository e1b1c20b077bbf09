/* A comment without its end */
library (open_comment) {
  time_unit : "1ns";
  /* CKINV2 is left out
  cell (CKINV2) {
    area : 9.6768;
  }
}

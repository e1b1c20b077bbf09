/* A closing brace after the library */
library (stray_brace) {
  time_unit : "1ns";
  cell (CKINV2) {
    area : 9.6768;
  }
}
}

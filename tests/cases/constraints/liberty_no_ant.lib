/* Constraint test case: a library of other cells */
library (other_tt) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (CKINV2) {
    area : 9.6768;
    pin (A) {
      direction : input;
      capacitance : 0.0065;
    }
  }
}

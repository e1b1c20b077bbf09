/* Inverter only */
library (phase_no_ff) {
  cell (INVERTER) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
}

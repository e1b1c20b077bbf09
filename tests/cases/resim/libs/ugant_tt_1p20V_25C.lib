/* CKBUF16 with the committed entries at its test point */
library (ugant_tt_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (CKBUF16) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.6");
          values ( \
            "0.011, 0.100", \
            "0.050, 0.458414" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.6");
          values ( \
            "0.012, 0.150", \
            "0.060, 0.189041" \
          );
        }
        cell_fall (table) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.6");
          values ( \
            "0.013, 0.090", \
            "0.055, 0.384262" \
          );
        }
        fall_transition (table) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.6");
          values ( \
            "0.014, 0.140", \
            "0.065, 0.167802" \
          );
        }
      }
    }
  }
}

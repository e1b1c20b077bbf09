/* ANTN_AO21 without an ANTP cell */
library (ugant_ss_1p08V_m40C) {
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
  cell (ANTN_AO21) {
    pin (Y) {
      direction : output;
      max_capacitance : 0.016;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156");
          values ( \
            "0.189, 0.644", \
            "0.446, 0.955" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156");
          values ( \
            "0.185, 0.798", \
            "0.243, 0.917" \
          );
        }
        cell_fall (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156");
          values ( \
            "1.298, 2.218", \
            "1.497, 2.445" \
          );
        }
        fall_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156");
          values ( \
            "0.999, 1.391", \
            "1.000, 1.392" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        when : "A1&A2&!B1";
        cell_rise (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156");
          values ( \
            "0.101, 0.102", \
            "0.103, 0.104" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156");
          values ( \
            "0.111, 0.112", \
            "0.113, 0.114" \
          );
        }
      }
    }
  }
}

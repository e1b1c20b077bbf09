library (ugant_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  power_lut_template (clock_energy_7x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408");
    index_2 ("0.001, 0.0078, 0.0156, 0.0234, 0.0312");
  }
  power_lut_template (clock_energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408");
  }
  cell (ANTP_BUF) {
    area : 14.5152;
    pin (X) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        fall_power (clock_energy_7x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408");
          index_2 ("0.001, 0.0078, 0.0156, 0.0234, 0.0312");
          values ( \
            "5.14372e-05, 5.75836e-05, 5.33102e-05, 5.11935e-05, 5.03223e-05", \
            "-6.49508e-05, -6.17326e-05, -6.42597e-05, -6.56422e-05, -6.65086e-05", \
            "-0.000103, -0.000103451, -0.000106558, -0.000108265, -0.000109247", \
            "-0.000113338, -0.000122047, -0.000127128, -0.000129609, -0.000130983", \
            "-0.000109467, -0.000130057, -0.000137848, -0.000141745, -0.000144072", \
            "-8.22923e-05, -0.000130868, -0.000146312, -0.000153518, -0.000157885", \
            "-4.52737e-05, -0.000121418, -0.00014544, -0.000156678, -0.000163027" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0036638;
      internal_power () {
        fall_power (clock_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408");
          values ("0.00647832, 0.00641302, 0.006446, 0.00651538, 0.00658559, 0.00672467, 0.00687675");
        }
      }
    }
  }
}

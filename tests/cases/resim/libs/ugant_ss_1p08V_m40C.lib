/* ANTN_AO21 and two ANTP cells, of which ANTP_BUF gives the earliest start and ANTP_AO21 the latest */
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
          index_2 ("0.001, 0.0078, 0.0156");
          values ( \
            "0.189, 0.416, 0.644", \
            "0.446, 0.701, 0.955" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0078, 0.0156");
          values ( \
            "0.185, 0.492, 0.798", \
            "0.243, 0.580, 0.917" \
          );
        }
        cell_fall (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0078, 0.0156");
          values ( \
            "1.298, 1.758, 2.218", \
            "1.497, 1.971, 2.445" \
          );
        }
        fall_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0078, 0.0156");
          values ( \
            "0.999, 1.195, 1.391", \
            "1.000, 1.196, 1.392" \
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
  cell (ANTP_BUF) {
    pin (X) {
      direction : output;
      max_capacitance : 0.019;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.040, 0.150, 0.260", \
            "0.200, 0.330, 0.460" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.020, 0.120, 0.220", \
            "0.100, 0.200, 0.300" \
          );
        }
        cell_fall (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.030, 0.140, 0.250", \
            "0.190, 0.320, 0.450" \
          );
        }
        fall_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.018, 0.110, 0.200", \
            "0.110, 0.210, 0.310" \
          );
        }
      }
    }
  }
  cell (ANTP_AO21) {
    pin (X) {
      direction : output;
      max_capacitance : 0.019;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.050, 0.170, 0.290", \
            "0.210, 0.350, 0.490" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.025, 0.130, 0.235", \
            "0.105, 0.215, 0.325" \
          );
        }
        cell_fall (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.045, 0.165, 0.285", \
            "0.205, 0.345, 0.485" \
          );
        }
        fall_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.022, 0.120, 0.215", \
            "0.115, 0.225, 0.335" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A1&A2&!B1";
        cell_rise (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.035, 0.160, 0.300", \
            "0.195, 0.340, 0.480" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.021, 0.125, 0.240", \
            "0.101, 0.205, 0.315" \
          );
        }
      }
    }
  }
}

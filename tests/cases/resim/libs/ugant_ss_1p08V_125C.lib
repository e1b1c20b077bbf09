/* ANTN_AO21 and two ANTP cells with the tables of the cold corner's test library */
library (ugant_ss_1p08V_125C) {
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
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0078, 0.0156");
          values ( \
            "0.189, 0.416, 0.644", \
            "0.221218, 0.451728, 0.682987", \
            "0.253188, 0.487181, 0.721675", \
            "0.446, 0.701, 0.955" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0078, 0.0156");
          values ( \
            "0.185, 0.492, 0.798", \
            "0.192271, 0.503032, 0.812918", \
            "0.199486, 0.513979, 0.827721", \
            "0.243, 0.580, 0.917" \
          );
        }
        cell_fall (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0078, 0.0156");
          values ( \
            "1.298, 1.758, 2.218", \
            "1.32295, 1.7847, 2.24646", \
            "1.3477, 1.8112, 2.2747", \
            "1.497, 1.971, 2.445" \
          );
        }
        fall_transition (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0078, 0.0156");
          values ( \
            "0.999, 1.195, 1.391", \
            "0.999125, 1.19513, 1.39113", \
            "0.99925, 1.19525, 1.39125", \
            "1.000, 1.196, 1.392" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        when : "A1&A2&!B1";
        cell_rise (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156");
          values ( \
            "0.101, 0.102", \
            "0.101251, 0.102251", \
            "0.1015, 0.1025", \
            "0.103, 0.104" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156");
          values ( \
            "0.111, 0.112", \
            "0.111251, 0.112251", \
            "0.1115, 0.1125", \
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
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.040, 0.150, 0.260", \
            "0.0600579, 0.172565, 0.285072", \
            "0.0799614, 0.194957, 0.309952", \
            "0.200, 0.330, 0.460" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.020, 0.120, 0.220", \
            "0.0300289, 0.130029, 0.230029", \
            "0.0399807, 0.139981, 0.239981", \
            "0.100, 0.200, 0.300" \
          );
        }
        cell_fall (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.030, 0.140, 0.250", \
            "0.0500579, 0.162565, 0.275072", \
            "0.0699614, 0.184957, 0.299952", \
            "0.190, 0.320, 0.450" \
          );
        }
        fall_transition (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.018, 0.110, 0.200", \
            "0.0295333, 0.122536, 0.21379", \
            "0.0409778, 0.134976, 0.227473", \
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
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.050, 0.170, 0.290", \
            "0.0700579, 0.192565, 0.315072", \
            "0.0899614, 0.214957, 0.339952", \
            "0.210, 0.350, 0.490" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.025, 0.130, 0.235", \
            "0.0350289, 0.140656, 0.246283", \
            "0.0449807, 0.15123, 0.257478", \
            "0.105, 0.215, 0.325" \
          );
        }
        cell_fall (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.045, 0.165, 0.285", \
            "0.0650579, 0.187565, 0.310072", \
            "0.0849614, 0.209957, 0.334952", \
            "0.205, 0.345, 0.485" \
          );
        }
        fall_transition (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.022, 0.120, 0.215", \
            "0.0336586, 0.133163, 0.230043", \
            "0.0452276, 0.146225, 0.244971", \
            "0.115, 0.225, 0.335" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A1&A2&!B1";
        cell_rise (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.035, 0.160, 0.300", \
            "0.0550579, 0.182565, 0.322565", \
            "0.0749614, 0.204957, 0.344957", \
            "0.195, 0.340, 0.480" \
          );
        }
        rise_transition (table) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408");
          index_2 ("0.001, 0.0156, 0.0312");
          values ( \
            "0.021, 0.125, 0.240", \
            "0.0310289, 0.135029, 0.249402", \
            "0.0409807, 0.144981, 0.258732", \
            "0.101, 0.205, 0.315" \
          );
        }
      }
    }
  }
}

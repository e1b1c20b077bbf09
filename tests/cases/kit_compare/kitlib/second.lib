library (kit_case_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.0468, 0.078");
  }
  power_lut_template (energy_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.0468, 0.078");
  }
  cell (sg13g2_inv_2) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0468, 0.078");
          values ( \
            "0.5, 0.6", \
            "0.100, 0.7", \
            "0.8, 0.9" \
          );
        }
        rise_transition (delay_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0468, 0.078");
          values ( \
            "0.5, 0.6", \
            "0.090, 0.7", \
            "0.8, 0.9" \
          );
        }
        cell_fall (delay_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0468, 0.078");
          values ( \
            "0.5, 0.6", \
            "0.100, 0.7", \
            "0.8, 0.9" \
          );
        }
        fall_transition (delay_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0468, 0.078");
          values ( \
            "0.5, 0.6", \
            "0.085, 0.7", \
            "0.8, 0.9" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0468, 0.078");
          values ( \
            "0.5, 0.6", \
            "0.0060, 0.7", \
            "0.8, 0.9" \
          );
        }
        fall_power (energy_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0468, 0.078");
          values ( \
            "0.5, 0.6", \
            "0.0010, 0.7", \
            "0.8, 0.9" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0060;
    }
  }
}

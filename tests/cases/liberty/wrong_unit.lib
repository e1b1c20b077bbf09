library (ugant_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  default_cell_leakage_power : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (TAP) {
    area : 2.4192;
    /* tie cell, no timing */
  }
  cell (CKINV2) {
    area : 9.6768;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.133326, 0.138326, 0.143326, 0.148326, 0.153326, 0.158326, 0.163326", \
            "0.153326, 0.158326, 0.163326, 0.168326, 0.173326, 0.178326, 0.183326", \
            "0.173326, 0.178326, 0.183326, 0.188326, 0.193326, 0.198326, 0.203326", \
            "0.193326, 0.198326, 0.203326, 0.208326, 0.213326, 0.218326, 0.223326", \
            "0.213326, 0.218326, 0.223326, 0.228326, 0.233326, 0.238326, 0.243326", \
            "0.233326, 0.238326, 0.243326, 0.248326, 0.253326, 0.258326, 0.263326", \
            "0.253326, 0.258326, 0.263326, 0.268326, 0.273326, 0.278326, 0.283326" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.105537, 0.110537, 0.115537, 0.120537, 0.125537, 0.130537, 0.135537", \
            "0.125537, 0.130537, 0.135537, 0.140537, 0.145537, 0.150537, 0.155537", \
            "0.145537, 0.150537, 0.155537, 0.160537, 0.165537, 0.170537, 0.175537", \
            "0.165537, 0.170537, 0.175537, 0.180537, 0.185537, 0.190537, 0.195537", \
            "0.185537, 0.190537, 0.195537, 0.200537, 0.205537, 0.210537, 0.215537", \
            "0.205537, 0.210537, 0.215537, 0.220537, 0.225537, 0.230537, 0.235537", \
            "0.225537, 0.230537, 0.235537, 0.240537, 0.245537, 0.250537, 0.255537" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.127333, 0.132333, 0.137333, 0.142333, 0.147333, 0.152333, 0.157333", \
            "0.147333, 0.152333, 0.157333, 0.162333, 0.167333, 0.172333, 0.177333", \
            "0.167333, 0.172333, 0.177333, 0.182333, 0.187333, 0.192333, 0.197333", \
            "0.187333, 0.192333, 0.197333, 0.202333, 0.207333, 0.212333, 0.217333", \
            "0.207333, 0.212333, 0.217333, 0.222333, 0.227333, 0.232333, 0.237333", \
            "0.227333, 0.232333, 0.237333, 0.242333, 0.247333, 0.252333, 0.257333", \
            "0.247333, 0.252333, 0.257333, 0.262333, 0.267333, 0.272333, 0.277333" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.081938, 0.086938, 0.091938, 0.096938, 0.101938, 0.106938, 0.111938", \
            "0.101938, 0.106938, 0.111938, 0.116938, 0.121938, 0.126938, 0.131938", \
            "0.121938, 0.126938, 0.131938, 0.136938, 0.141938, 0.146938, 0.151938", \
            "0.141938, 0.146938, 0.151938, 0.156938, 0.161938, 0.166938, 0.171938", \
            "0.161938, 0.166938, 0.171938, 0.176938, 0.181938, 0.186938, 0.191938", \
            "0.181938, 0.186938, 0.191938, 0.196938, 0.201938, 0.206938, 0.211938", \
            "0.201938, 0.206938, 0.211938, 0.216938, 0.221938, 0.226938, 0.231938" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468");
          values ("0.001, 0.002", "0.003, 0.004");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0065;
      rise_capacitance : 0.0066;
      fall_capacitance : 0.0064;
    }
  }
}

library (ugant_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  cell (ANTN_BUF) {
    area : 19.3536;
    cell_footprint : "antn_buf";
    cell_leakage_power : 224.397;
    leakage_power () {
      value : 189.296;
      when : "CLK&!A";
    }
    leakage_power () {
      value : 177.262;
      when : "!CLK&A";
    }
    leakage_power () {
      value : 306.634;
      when : "CLK&A";
    }
  }
  cell (ANTP_BUF) {
    area : 14.5152;
    cell_footprint : "antp_buf";
    cell_leakage_power : 102.524;
    leakage_power () {
      value : 74.5936;
      when : "!CLK&!A";
    }
    leakage_power () {
      value : 93.3x69;
      when : "!CLK&A";
    }
    leakage_power () {
      value : 139.673;
      when : "CLK&A";
    }
  }
}

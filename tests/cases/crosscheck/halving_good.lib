library (ugant_tt_1p20V_25C) {
  comment : "ANT hold and pulse-width cross-check case, pins A and CLK of the committed tt library";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ugant_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ugant_tt_1p20V_25C;
  lu_table_template (constraint_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0132481, 0.696");
  }
  cell (ANTN_BUF) {
    pin (A) {
      direction : input;
      max_transition : 0.696;
      capacitance : 0.00333085;
      rise_capacitance : 0.00333059;
      fall_capacitance : 0.00333112;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2) {
          index_1 ("0.0132481, 0.696");
          values ("-0.093, 0.391");
        }
        fall_constraint (constraint_2) {
          index_1 ("0.0132481, 0.696");
          values ("-0.062, 0.053");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2) {
          index_1 ("0.0132481, 0.696");
          values ("-0.072, -0.139");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_2) {
          index_1 ("0.0132481, 0.696");
          values ("0.25, 0.726");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 0.6408;
      capacitance : 0.00547744;
      rise_capacitance : 0.00544833;
      fall_capacitance : 0.00550655;
      min_pulse_width_high : 0.244;
      min_pulse_width_low : 0.704;
    }
  }
  cell (ANTP_BUF) {
    pin (A) {
      direction : input;
      max_transition : 0.696;
      capacitance : 0.00104943;
      rise_capacitance : 0.000938767;
      fall_capacitance : 0.00116009;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2) {
          index_1 ("0.0132481, 0.696");
          values ("-0.046, 0.267");
        }
        fall_constraint (constraint_2) {
          index_1 ("0.0132481, 0.696");
          values ("-0.04, -0.102");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2) {
          index_1 ("0.0132481, 0.696");
          values ("-0.078, -0.142");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2) {
          index_1 ("0.0132481, 0.696");
          values ("0.1, 0.441");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 0.6408;
      capacitance : 0.0036638;
      rise_capacitance : 0.0037702;
      fall_capacitance : 0.0035574;
      min_pulse_width_high : 0.385;
      min_pulse_width_low : 0.233;
    }
  }
}

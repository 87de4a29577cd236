library (energy_case) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.2");
    index_2 ("0.001, 0.01, 0.04");
  }
  cell (and2) {
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 20;
      when : "!A&B";
    }
    leakage_power () {
      value : 30;
      when : "A&!B";
    }
    leakage_power () {
      value : 40;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "1, 1, 1", \
            "1, 1, 1", \
            "1, 1, 1", \
            "1, 1, 0.005" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.1, 0.2");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "1, 1, 1", \
            "1, 1, 1", \
            "1, 1, 0.012" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.1, 0.2");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "1, 1, 1", \
            "1, 1, 1", \
            "1, 1, 0.007" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.1, 0.2");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "1, 1, 1", \
            "1, 1, 1", \
            "1, 1, 0.011" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
}

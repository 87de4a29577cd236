library (abc_oversize) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (abc_case_maji) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "!(A&B|A&C|B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03", "0.03, 0.04");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.02", "0.02, 0.03");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (C) {
      direction : input;
      capacitance : 0.001;
    }
  }
}

/* CI arc, CI energies and CI pin of hapra_mafa_1 on a 2 by 2 grid; a delay is a linear
   function of slew and load, so the bilinear read is exact */
library (ripple_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.011");
  }
  cell (hapra_mafa_1) {
    pin (CO) {
      direction : output;
      function : "(A&B)|(A&CI)|(B&CI)";
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B|A&!B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.040, 0.050", \
            "0.130, 0.140" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.050, 0.060", \
            "0.140, 0.150" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!A&B";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.006, 0.006", \
            "0.006, 0.006" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "A&!B";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.004, 0.004", \
            "0.004, 0.004" \
          );
        }
      }
    }
    pin (S) {
      direction : output;
      function : "(A^B)^CI";
      internal_power () {
        related_pin : "CI";
        when : "!A&B";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.003, 0.003", \
            "0.003, 0.003" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.002, 0.002", \
            "0.002, 0.002" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "A&!B";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.003, 0.003", \
            "0.003, 0.003" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.011");
          values ( \
            "0.002, 0.002", \
            "0.002, 0.002" \
          );
        }
      }
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0084;
      rise_capacitance : 0.0085;
      fall_capacitance : 0.0083;
    }
  }
}

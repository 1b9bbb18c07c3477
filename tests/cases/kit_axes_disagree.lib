library (nokit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_capacitance : 0.3;
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("0.001, 0.3");
  }
  cell (nokit_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (DELAY_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.02", "0.03, 0.04");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.31");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5;
    }
  }
}

/* Hand-made library for the unseen-point checks, four distinct corners in every table */
library (checks_fresh_1p20) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.11");
  }
  cell (sg13g2_a21oi_1) {
    area : 7.2576;
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ("0.3, 0.7", "1.1, 1.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ("0.005, 0.013", "0.021, 0.037");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ("0.2, 0.6", "1.0, 1.8");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.11");
          values ("0.004, 0.012", "0.02, 0.036");
        }
      }
    }
  }
}

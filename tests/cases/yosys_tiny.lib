/* Test input written for hazewatch: five cells with made-up 2x2 tables, not figures of any kit */
library (hazewatch_test_tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (tiny_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_inv_8) {
    area : 18.1;
    pin (A) {
      direction : input;
      capacitance : 0.0238;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.01, 1.01", "0.21, 1.21");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.014, 1.014", "0.214, 1.214");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.01, 1.01", "0.21, 1.21");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.014, 1.014", "0.214, 1.214");
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.3;
    pin (A) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.04, 1.04", "0.24, 1.24");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 1.05", "0.25, 1.25");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.04, 1.04", "0.24, 1.24");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 1.05", "0.25, 1.25");
        }
      }
    }
  }
  cell (sg13g2_nand3_1) {
    area : 9.1;
    pin (A) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 1.03", "0.23, 1.23");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 1.03", "0.23, 1.23");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 1.03", "0.23, 1.23");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 1.03", "0.23, 1.23");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 1.03", "0.23, 1.23");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.03, 1.03", "0.23, 1.23");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
      }
    }
  }
  cell (sg13g2_nor2_2) {
    area : 12.7;
    pin (A) {
      direction : input;
      capacitance : 0.0058;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0058;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 1.02", "0.22, 1.22");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 1.02", "0.22, 1.22");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 1.02", "0.22, 1.22");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.06, 1.06", "0.26, 1.26");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 1.02", "0.22, 1.22");
        }
      }
    }
  }
  cell (sg13g2_xor2_1) {
    area : 14.5;
    pin (A) {
      direction : input;
      capacitance : 0.0048;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0048;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 1.05", "0.25, 1.25");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.07, 1.07", "0.27, 1.27");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 1.05", "0.25, 1.25");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.07, 1.07", "0.27, 1.27");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 1.05", "0.25, 1.25");
        }
        cell_fall (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.07, 1.07", "0.27, 1.27");
        }
        rise_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.05, 1.05", "0.25, 1.25");
        }
        fall_transition (tiny_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.1");
          values ("0.07, 1.07", "0.27, 1.27");
        }
      }
    }
  }
}

/* Test input written for hazewatch: two cells named after the kit's, with made-up linear tables,
   laid out as the hazewatch writer lays out state-dependent arcs. Not kit data. */
library (hazewatch_sdf_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_xor2_1) {
    area : 12.7008;
    pin (A) {
      direction : input;
      capacitance : 0.005;
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0047;
      rise_capacitance : 0.0047;
      fall_capacitance : 0.0047;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.067, 0.463", \
"0.214, 0.61");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0605, 0.3575", \
"0.183, 0.48");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.037, 0.631", \
"0.086, 0.68");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0298, 0.4258", \
"0.069, 0.465");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0525, 0.399", \
"0.2485, 0.595");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0463, 0.3235", \
"0.2178, 0.495");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0347, 0.5792", \
"0.0935, 0.638");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0267, 0.4029", \
"0.0708, 0.447");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.068, 0.464", \
"0.264, 0.66");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0615, 0.3585", \
"0.233, 0.53");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0372, 0.6312", \
"0.096, 0.69");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0299, 0.4259", \
"0.074, 0.47");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.067, 0.463", \
"0.214, 0.61");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0605, 0.3575", \
"0.183, 0.48");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.037, 0.631", \
"0.086, 0.68");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0298, 0.4258", \
"0.069, 0.465");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0525, 0.399", \
"0.2485, 0.595");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0463, 0.3235", \
"0.2178, 0.495");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0347, 0.5792", \
"0.0935, 0.638");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0267, 0.4029", \
"0.0708, 0.447");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.068, 0.464", \
"0.264, 0.66");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0615, 0.3585", \
"0.233, 0.53");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0372, 0.6312", \
"0.096, 0.69");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0299, 0.4259", \
"0.074, 0.47");
        }
      }
    }
  }
  cell (sg13g2_mux2_1) {
    area : 16.3296;
    pin (A0) {
      direction : input;
      capacitance : 0.0031;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0031;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0041;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.0041;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0052;
      rise_capacitance : 0.0052;
      fall_capacitance : 0.0052;
    }
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&!S";
        sdf_cond : "A1 == 1'b0 && S == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.075, 0.372", \
"0.173, 0.47");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0797, 0.3272", \
"0.1875, 0.435");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0255, 0.5205", \
"0.05, 0.545");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0219, 0.3684", \
"0.0415, 0.388");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A1&!S";
        sdf_cond : "A1 == 1'b1 && S == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0731, 0.3701", \
"0.176, 0.473");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0836, 0.341", \
"0.1816, 0.439");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0256, 0.5305", \
"0.0501, 0.555");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0228, 0.3594", \
"0.0424, 0.379");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0751, 0.3721", \
"0.178, 0.475");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0838, 0.3412", \
"0.1916, 0.449");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0256, 0.5305", \
"0.0501, 0.555");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0229, 0.3694", \
"0.0425, 0.389");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&S";
        sdf_cond : "A0 == 1'b0 && S == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.075, 0.372", \
"0.173, 0.47");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0797, 0.3272", \
"0.1875, 0.435");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0255, 0.5205", \
"0.05, 0.545");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0219, 0.3684", \
"0.0415, 0.388");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A0&S";
        sdf_cond : "A0 == 1'b1 && S == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0731, 0.3701", \
"0.176, 0.473");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0836, 0.341", \
"0.1816, 0.439");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0256, 0.5305", \
"0.0501, 0.555");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0228, 0.3594", \
"0.0424, 0.379");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0751, 0.3721", \
"0.178, 0.475");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0838, 0.3412", \
"0.1916, 0.449");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0256, 0.5305", \
"0.0501, 0.555");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0229, 0.3694", \
"0.0425, 0.389");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0855, 0.3825", \
"0.208, 0.505");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0902, 0.3377", \
"0.2225, 0.47");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0265, 0.5215", \
"0.051, 0.546");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0229, 0.3694", \
"0.0425, 0.389");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0966, 0.4035", \
"0.2681, 0.575");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1004, 0.338", \
"0.2474, 0.485");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0278, 0.5426", \
"0.0572, 0.572");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0241, 0.3805", \
"0.0486, 0.405");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0966, 0.4035", \
"0.2681, 0.575");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.1005, 0.348", \
"0.2475, 0.495");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0278, 0.5426", \
"0.0572, 0.572");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0241, 0.3805", \
"0.0486, 0.405");
        }
      }
    }
  }
}

library (nokit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (nokit_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 0.3
    pin (A) {
      direction : input;
    }
  }

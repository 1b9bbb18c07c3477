// Test input written for hazewatch: an output held low, which the tie-free netlist rules cannot take

module yosys_constant (a, y, z);
  input a;
  output y, z;

  // Tie y low and invert a onto z
  assign y = 1'b0;
  assign z = ~a;
endmodule

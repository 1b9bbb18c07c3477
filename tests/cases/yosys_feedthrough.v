// Test input written for hazewatch: an output that equals an input, which needs a buffer in place of an assign

module yosys_feedthrough (a, b, y, z);
  input a, b;
  output y, z;

  // Pass a straight through and give z a gate
  assign y = a;
  assign z = ~(a | b);
endmodule

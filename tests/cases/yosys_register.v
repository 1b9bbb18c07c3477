// Test input written for hazewatch: a flip-flop, which neither the written libraries nor the combinational proof can take

module yosys_register (clock, d, q);
  input clock, d;
  output reg q;

  // Take d on each rising clock edge
  always @(posedge clock)
    q <= d;
endmodule

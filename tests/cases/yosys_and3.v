// Test input written for hazewatch: a three-input AND, which a library claiming sg13g2_nand3_1 as an AND maps to that one cell

module yosys_and3 (a, b, c, y);
  input a, b, c;
  output y;

  // Take the AND of all three inputs
  assign y = a & b & c;
endmodule

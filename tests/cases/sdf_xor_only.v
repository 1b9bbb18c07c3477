// Test input written for hazewatch: two xor2_1 in a chain and no mux2_1
module sdf_xor_only (a, b, c, y);
  input a, b, c;
  output y;
  wire n1;
  sg13g2_xor2_1 x1 (.A(a), .B(b), .X(n1));
  sg13g2_xor2_1 x2 (.A(n1), .B(c), .X(y));
endmodule

// Test input written for hazewatch: an xor2_1 whose output feeds a mux2_1 and a second xor2_1
module sdf_pair (a, b, s, y, z);
  input a, b, s;
  output y, z;
  wire n1;
  sg13g2_xor2_1 x1 (.A(a), .B(b), .X(n1));
  sg13g2_mux2_1 m1 (.A0(n1), .A1(b), .S(s), .X(y));
  sg13g2_xor2_1 x2 (.A(n1), .B(s), .X(z));
endmodule

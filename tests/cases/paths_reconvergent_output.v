// k reaches nand3_1 s on pin C and again through i1 and g1, whose route is longer on the same edges

module rcv3 (a, k, y);
  input a, k;
  output y;
  wire n1, n2, n3, n4, kk;

  sg13g2_buf_1 u1 (.A(a), .X(n1));
  sg13g2_inv_8 u2 (.A(n1), .Y(n2));
  sg13g2_buf_1 u3 (.A(n2), .X(n3));
  sg13g2_inv_8 i1 (.A(k), .Y(kk));
  sg13g2_nand3_1 g1 (.A(n3), .B(kk), .C(1'b1), .Y(n4));
  sg13g2_nand3_1 s (.A(n4), .B(a), .C(k), .Y(y));
endmodule

// Timed path through all seven cells, side inputs tied to sensitise each stage

module seven_cells (in, out);
  input in;
  output out;
  wire net1, net2, net3, net4, net5, net6, net7, net8, net9, net10, net11, net12;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_nand3_1 stage2 (.A(net1), .B(1'b1), .C(1'b1), .Y(net2));
  sg13g2_buf_1 stage3 (.A(net2), .X(net3));
  sg13g2_a21oi_1 stage4 (.A1(1'b0), .A2(1'b1), .B1(net3), .Y(net4));
  sg13g2_mux2_1 stage5 (.A0(1'b0), .A1(1'b1), .S(net4), .X(net5));
  sg13g2_xor2_1 stage6 (.A(net5), .B(1'b1), .X(net6));
  sg13g2_nor2_2 stage7 (.A(net6), .B(1'b0), .Y(net7));
  sg13g2_mux2_1 stage8 (.A0(1'b0), .A1(net7), .S(1'b1), .X(net8));
  sg13g2_xor2_1 stage9 (.A(1'b0), .B(net8), .X(net9));
  sg13g2_nand3_1 stage10 (.A(1'b1), .B(1'b1), .C(net9), .Y(net10));
  sg13g2_a21oi_1 stage11 (.A1(1'b1), .A2(net10), .B1(1'b0), .Y(net11));
  sg13g2_nor2_2 stage12 (.A(1'b0), .B(net11), .Y(net12));
  sg13g2_inv_8 stage13 (.A(net12), .Y(out));
endmodule

// Eight-stage timed path where sg13g2_a21oi_1, sg13g2_nand3_1 and sg13g2_nor2_2 drive sg13g2_inv_8 inputs

module big_receivers (in, out);
  input in;
  output out;
  wire net1, net2, net3, net4, net5, net6, net7, load2_output, load6_output;

  sg13g2_a21oi_1 stage1 (.A1(in), .A2(1'b1), .B1(1'b0), .Y(net1));
  sg13g2_inv_8 stage2 (.A(net1), .Y(net2));
  sg13g2_inv_8 load2 (.A(net1), .Y(load2_output));
  sg13g2_nand3_1 stage3 (.A(net2), .B(1'b1), .C(1'b1), .Y(net3));
  sg13g2_inv_8 stage4 (.A(net3), .Y(net4));
  sg13g2_nor2_2 stage5 (.A(net4), .B(1'b0), .Y(net5));
  sg13g2_inv_8 stage6 (.A(net5), .Y(net6));
  sg13g2_inv_8 load6 (.A(net5), .Y(load6_output));
  sg13g2_a21oi_1 stage7 (.A1(1'b0), .A2(1'b1), .B1(net6), .Y(net7));
  sg13g2_inv_8 stage8 (.A(net7), .Y(out));
endmodule

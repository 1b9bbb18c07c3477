// Six-stage timed path where sg13g2_nand3_1 drives the large input of sg13g2_inv_8

module inverter_loads (in, out);
  input in;
  output out;
  wire net1, net2, net3, net4, net5;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_nand3_1 stage2 (.A(net1), .B(1'b1), .C(1'b1), .Y(net2));
  sg13g2_inv_8 stage3 (.A(net2), .Y(net3));
  sg13g2_nand3_1 stage4 (.A(1'b1), .B(net3), .C(1'b1), .Y(net4));
  sg13g2_nand3_1 stage5 (.A(1'b1), .B(1'b1), .C(net4), .Y(net5));
  sg13g2_inv_8 stage6 (.A(net5), .Y(out));
endmodule

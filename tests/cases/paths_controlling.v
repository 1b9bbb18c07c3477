// Chain with a nand3_1 side input at its controlling level, which blocks the path

module chain (in, out);
  input in;
  output out;
  wire net1, net2;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_nand3_1 stage2 (.A(net1), .B(1'b0), .C(1'b1), .Y(net2));
  sg13g2_inv_8 stage3 (.A(net2), .Y(out));
endmodule

// Chain whose first net drives two instances, which is no single path

module chain (in, out);
  input in;
  output out;
  wire net1, net2, net3;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_inv_8 stage2 (.A(net1), .Y(net2));
  sg13g2_inv_8 branch (.A(net1), .Y(net3));
  sg13g2_inv_8 stage3 (.A(net2), .Y(out));
endmodule

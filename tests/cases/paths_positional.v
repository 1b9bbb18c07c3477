// Chain with one instance connected by position, which the path reader refuses

module chain (in, out);
  input in;
  output out;
  wire net1;

  sg13g2_inv_8 stage1 (net1, in);
  sg13g2_inv_8 stage2 (.A(net1), .Y(out));
endmodule

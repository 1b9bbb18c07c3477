// sg13g2_xor2_1 with B low driving twelve sg13g2_inv_8 inputs between inv_8 stages

module xor2_chain (in, out);
  input in;
  output out;
  wire net1, net2, net3, net2_load1_output, net2_load2_output, net2_load3_output, net2_load4_output,
       net2_load5_output, net2_load6_output, net2_load7_output, net2_load8_output, net2_load9_output,
       net2_load10_output, net2_load11_output;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_xor2_1 stage2 (.A(net1), .B(1'b0), .X(net2));
  sg13g2_inv_8 stage3 (.A(net2), .Y(net3));
  sg13g2_inv_8 net2_load1 (.A(net2), .Y(net2_load1_output));
  sg13g2_inv_8 net2_load2 (.A(net2), .Y(net2_load2_output));
  sg13g2_inv_8 net2_load3 (.A(net2), .Y(net2_load3_output));
  sg13g2_inv_8 net2_load4 (.A(net2), .Y(net2_load4_output));
  sg13g2_inv_8 net2_load5 (.A(net2), .Y(net2_load5_output));
  sg13g2_inv_8 net2_load6 (.A(net2), .Y(net2_load6_output));
  sg13g2_inv_8 net2_load7 (.A(net2), .Y(net2_load7_output));
  sg13g2_inv_8 net2_load8 (.A(net2), .Y(net2_load8_output));
  sg13g2_inv_8 net2_load9 (.A(net2), .Y(net2_load9_output));
  sg13g2_inv_8 net2_load10 (.A(net2), .Y(net2_load10_output));
  sg13g2_inv_8 net2_load11 (.A(net2), .Y(net2_load11_output));
  sg13g2_inv_8 stage4 (.A(net3), .Y(out));
endmodule

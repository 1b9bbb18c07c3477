// Four sg13g2_inv_8 stages, each output net also driving seven more inv_8 inputs and the last eight

module inv8_chain (in, out);
  input in;
  output out;
  wire net1, net2, net3, net1_load1_output, net1_load2_output, net1_load3_output, net1_load4_output,
       net1_load5_output, net1_load6_output, net1_load7_output, net2_load1_output, net2_load2_output,
       net2_load3_output, net2_load4_output, net2_load5_output, net2_load6_output, net2_load7_output,
       net3_load1_output, net3_load2_output, net3_load3_output, net3_load4_output, net3_load5_output,
       net3_load6_output, net3_load7_output, out_load1_output, out_load2_output, out_load3_output,
       out_load4_output, out_load5_output, out_load6_output, out_load7_output, out_load8_output;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_inv_8 net1_load1 (.A(net1), .Y(net1_load1_output));
  sg13g2_inv_8 net1_load2 (.A(net1), .Y(net1_load2_output));
  sg13g2_inv_8 net1_load3 (.A(net1), .Y(net1_load3_output));
  sg13g2_inv_8 net1_load4 (.A(net1), .Y(net1_load4_output));
  sg13g2_inv_8 net1_load5 (.A(net1), .Y(net1_load5_output));
  sg13g2_inv_8 net1_load6 (.A(net1), .Y(net1_load6_output));
  sg13g2_inv_8 net1_load7 (.A(net1), .Y(net1_load7_output));
  sg13g2_inv_8 stage2 (.A(net1), .Y(net2));
  sg13g2_inv_8 net2_load1 (.A(net2), .Y(net2_load1_output));
  sg13g2_inv_8 net2_load2 (.A(net2), .Y(net2_load2_output));
  sg13g2_inv_8 net2_load3 (.A(net2), .Y(net2_load3_output));
  sg13g2_inv_8 net2_load4 (.A(net2), .Y(net2_load4_output));
  sg13g2_inv_8 net2_load5 (.A(net2), .Y(net2_load5_output));
  sg13g2_inv_8 net2_load6 (.A(net2), .Y(net2_load6_output));
  sg13g2_inv_8 net2_load7 (.A(net2), .Y(net2_load7_output));
  sg13g2_inv_8 stage3 (.A(net2), .Y(net3));
  sg13g2_inv_8 net3_load1 (.A(net3), .Y(net3_load1_output));
  sg13g2_inv_8 net3_load2 (.A(net3), .Y(net3_load2_output));
  sg13g2_inv_8 net3_load3 (.A(net3), .Y(net3_load3_output));
  sg13g2_inv_8 net3_load4 (.A(net3), .Y(net3_load4_output));
  sg13g2_inv_8 net3_load5 (.A(net3), .Y(net3_load5_output));
  sg13g2_inv_8 net3_load6 (.A(net3), .Y(net3_load6_output));
  sg13g2_inv_8 net3_load7 (.A(net3), .Y(net3_load7_output));
  sg13g2_inv_8 stage4 (.A(net3), .Y(out));
  sg13g2_inv_8 out_load1 (.A(out), .Y(out_load1_output));
  sg13g2_inv_8 out_load2 (.A(out), .Y(out_load2_output));
  sg13g2_inv_8 out_load3 (.A(out), .Y(out_load3_output));
  sg13g2_inv_8 out_load4 (.A(out), .Y(out_load4_output));
  sg13g2_inv_8 out_load5 (.A(out), .Y(out_load5_output));
  sg13g2_inv_8 out_load6 (.A(out), .Y(out_load6_output));
  sg13g2_inv_8 out_load7 (.A(out), .Y(out_load7_output));
  sg13g2_inv_8 out_load8 (.A(out), .Y(out_load8_output));
endmodule

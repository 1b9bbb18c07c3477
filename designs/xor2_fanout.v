// One sg13g2_xor2_1 stage, B tied low, whose output port also drives four sg13g2_inv_8 inputs off the path

module xor2_fanout (in, out);
  input in;
  output out;
  wire load1_output, load2_output, load3_output, load4_output;

  sg13g2_xor2_1 stage1 (.A(in), .B(1'b0), .X(out));
  sg13g2_inv_8 load1 (.A(out), .Y(load1_output));
  sg13g2_inv_8 load2 (.A(out), .Y(load2_output));
  sg13g2_inv_8 load3 (.A(out), .Y(load3_output));
  sg13g2_inv_8 load4 (.A(out), .Y(load4_output));
endmodule

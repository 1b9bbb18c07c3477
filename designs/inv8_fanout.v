// One sg13g2_inv_8 stage whose output port also drives eight sg13g2_inv_8 inputs off the path

module inv8_fanout (in, out);
  input in;
  output out;
  wire load1_output, load2_output, load3_output, load4_output, load5_output, load6_output, load7_output,
       load8_output;

  sg13g2_inv_8 stage1 (.A(in), .Y(out));
  sg13g2_inv_8 load1 (.A(out), .Y(load1_output));
  sg13g2_inv_8 load2 (.A(out), .Y(load2_output));
  sg13g2_inv_8 load3 (.A(out), .Y(load3_output));
  sg13g2_inv_8 load4 (.A(out), .Y(load4_output));
  sg13g2_inv_8 load5 (.A(out), .Y(load5_output));
  sg13g2_inv_8 load6 (.A(out), .Y(load6_output));
  sg13g2_inv_8 load7 (.A(out), .Y(load7_output));
  sg13g2_inv_8 load8 (.A(out), .Y(load8_output));
endmodule

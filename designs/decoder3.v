// Three-to-eight decoder with active-low outputs

module decoder3 (a0, a1, a2, y0, y1, y2, y3, y4, y5, y6, y7);
  input a0, a1, a2;
  output y0, y1, y2, y3, y4, y5, y6, y7;

  // Pull low the one output that the address numbers
  assign {y7, y6, y5, y4, y3, y2, y1, y0} = ~(8'b1 << {a2, a1, a0});
endmodule

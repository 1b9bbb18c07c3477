// Twelve-bit magnitude comparator

module compare12 (a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11,
                  b0, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, b11, gt, eq);
  input a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11;
  input b0, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, b11;
  output gt, eq;
  wire [11:0] a = {a11, a10, a9, a8, a7, a6, a5, a4, a3, a2, a1, a0};
  wire [11:0] b = {b11, b10, b9, b8, b7, b6, b5, b4, b3, b2, b1, b0};

  assign gt = a > b;
  assign eq = a == b;
endmodule

// Eight-input parity tree, p high when an odd number of inputs are high

module parity8 (d0, d1, d2, d3, d4, d5, d6, d7, p);
  input d0, d1, d2, d3, d4, d5, d6, d7;
  output p;
  wire pair0, pair1, pair2, pair3, half0, half1;

  // Combine pairs, then halves, then the whole
  assign pair0 = d0 ^ d1;
  assign pair1 = d2 ^ d3;
  assign pair2 = d4 ^ d5;
  assign pair3 = d6 ^ d7;
  assign half0 = pair0 ^ pair1;
  assign half1 = pair2 ^ pair3;
  assign p = half0 ^ half1;
endmodule

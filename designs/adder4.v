// Four-bit ripple adder with carry in and carry out

module adder4 (a0, a1, a2, a3, b0, b1, b2, b3, cin, s0, s1, s2, s3, cout);
  input a0, a1, a2, a3, b0, b1, b2, b3, cin;
  output s0, s1, s2, s3, cout;
  wire c1, c2, c3;

  // Add one bit at a time, each stage taking the carry of the one below
  assign {c1, s0} = a0 + b0 + cin;
  assign {c2, s1} = a1 + b1 + c1;
  assign {c3, s2} = a2 + b2 + c2;
  assign {cout, s3} = a3 + b3 + c3;
endmodule

// Eight-bit unsigned saturating adder with carry in

module satadd8 (a0, a1, a2, a3, a4, a5, a6, a7, b0, b1, b2, b3, b4, b5, b6, b7, cin,
                y0, y1, y2, y3, y4, y5, y6, y7);
  input a0, a1, a2, a3, a4, a5, a6, a7, b0, b1, b2, b3, b4, b5, b6, b7, cin;
  output y0, y1, y2, y3, y4, y5, y6, y7;
  wire [7:0] sum;
  wire carry;

  // Add, then hold every bit high when the sum overflows
  assign {carry, sum} = {a7, a6, a5, a4, a3, a2, a1, a0} + {b7, b6, b5, b4, b3, b2, b1, b0} + cin;
  assign {y7, y6, y5, y4, y3, y2, y1, y0} = carry ? 8'hff : sum;
endmodule

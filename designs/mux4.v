// Four-to-one multiplexer with select s1 s0

module mux4 (d0, d1, d2, d3, s0, s1, y);
  input d0, d1, d2, d3, s0, s1;
  output reg y;

  // Pick the data input that the select lines number
  always @(*) begin
    case ({s1, s0})
      2'b00: y = d0;
      2'b01: y = d1;
      2'b10: y = d2;
      default: y = d3;
    endcase
  end
endmodule

// OR-AND-invert gate of three two-input terms.
`timescale 1ns/1ps
`celldefine
module ib_oai222_1 (A1, A2, B1, B2, C1, C2, Y);
  input A1, A2, B1, B2, C1, C2;
  output Y;

  assign Y = ~((A1 | A2) & (B1 | B2) & (C1 | C2));
endmodule
`endcelldefine

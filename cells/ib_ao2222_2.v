// AND-OR gate of four two-input terms, each a data input under a one-hot select.
`timescale 1ns/1ps
`celldefine
module ib_ao2222_2 (A1, A2, B1, B2, C1, C2, D1, D2, X);
  input A1, A2, B1, B2, C1, C2, D1, D2;
  output X;

  assign X = A1 & A2 | B1 & B2 | C1 & C2 | D1 & D2;
endmodule
`endcelldefine

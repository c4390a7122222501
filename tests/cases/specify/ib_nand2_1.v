// Two-input NAND gate.
`timescale 1ns/10ps
`celldefine
module ib_nand2_1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = ~(A & B);
endmodule
`endcelldefine

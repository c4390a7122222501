// Six-input NAND gate.
`timescale 1ns/1ps
`celldefine
module ib_nand6_1 (A, B, C, D, E, F, Y);
  input A, B, C, D, E, F;
  output Y;

  assign Y = ~(A & B & C & D & E & F);
endmodule
`endcelldefine

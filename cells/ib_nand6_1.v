// Six-input NAND gate.
`timescale 1ns/1ps
`celldefine
module ib_nand6_1 (A, B, C, D, E, F, Y);
  input A, B, C, D, E, F;
  output Y;

  assign Y = ~(A & B & C & D & E & F);

  // SPECIFY, written by tools/specify.py from lib/ibcells_typ_1p20V_27C.lib at input slew 0.0966 ns and load 11.5 fF
  specify
    (A => Y) = (0.162, 0.212);
    (B => Y) = (0.171, 0.231);
    (C => Y) = (0.180, 0.247);
    (D => Y) = (0.185, 0.256);
    (E => Y) = (0.189, 0.261);
    (F => Y) = (0.193, 0.265);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine

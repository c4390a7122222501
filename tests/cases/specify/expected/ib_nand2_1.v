// Two-input NAND gate.
`timescale 1ns/1ps
`celldefine
module ib_nand2_1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = ~(A & B);

  // SPECIFY, written by tools/specify.py from tests/cases/specify/cells.lib at input slew 0.0966 ns and load 11.5 fF
  specify
    (A => Y) = (0.161, 0.106);
    (B => Y) = (0.106, 0.161);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine

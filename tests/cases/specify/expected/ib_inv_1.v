// Inverter, with a stale specify block.
`timescale 1ns/1ps
`celldefine
module ib_inv_1 (A, Y);
  input A;
  output Y;

  // The function is written by hand.
  assign Y = ~A;

  // SPECIFY, written by tools/specify.py from tests/cases/specify/cells.lib at input slew 0.0966 ns and load 11.5 fF
  specify
    (A => Y) = (0.075, 0.056);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine

// Text after the module stays as it is.

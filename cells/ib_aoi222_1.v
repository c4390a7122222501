// AND-OR-invert gate of three two-input terms.
`timescale 1ns/1ps
`celldefine
module ib_aoi222_1 (A1, A2, B1, B2, C1, C2, Y);
  input A1, A2, B1, B2, C1, C2;
  output Y;

  assign Y = ~(A1 & A2 | B1 & B2 | C1 & C2);

  // SPECIFY, written by tools/specify.py from lib/ibcells_typ_1p20V_27C.lib at input slew 0.0966 ns and load 11.5 fF
  specify
    (A1 => Y) = (0.219, 0.203);
    (A2 => Y) = (0.225, 0.206);
    (B1 => Y) = (0.205, 0.184);
    (B2 => Y) = (0.213, 0.188);
    (C1 => Y) = (0.177, 0.160);
    (C2 => Y) = (0.183, 0.163);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine

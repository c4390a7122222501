// OR-AND-invert gate of three two-input terms.
`timescale 1ns/1ps
`celldefine
module ib_oai222_1 (A1, A2, B1, B2, C1, C2, Y);
  input A1, A2, B1, B2, C1, C2;
  output Y;

  assign Y = ~((A1 | A2) & (B1 | B2) & (C1 | C2));

  // SPECIFY, written by tools/specify.py from lib/ibcells_typ_1p20V_27C.lib at input slew 0.0966 ns and load 11.5 fF
  specify
    (A1 => Y) = (0.136, 0.153);
    (A2 => Y) = (0.139, 0.159);
    (B1 => Y) = (0.152, 0.171);
    (B2 => Y) = (0.156, 0.179);
    (C1 => Y) = (0.163, 0.180);
    (C2 => Y) = (0.166, 0.187);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine

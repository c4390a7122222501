// AND-OR gate of four two-input terms, each a data input under a one-hot select.
`timescale 1ns/1ps
`celldefine
module ib_ao2222_2 (A1, A2, B1, B2, C1, C2, D1, D2, X);
  input A1, A2, B1, B2, C1, C2, D1, D2;
  output X;

  assign X = A1 & A2 | B1 & B2 | C1 & C2 | D1 & D2;

  // SPECIFY, written by tools/specify.py from lib/ibcells_typ_1p20V_27C.lib at input slew 0.0966 ns and load 11.5 fF
  specify
    (A1 => X) = (0.147, 0.185);
    (A2 => X) = (0.150, 0.193);
    (B1 => X) = (0.137, 0.176);
    (B2 => X) = (0.139, 0.183);
    (C1 => X) = (0.147, 0.189);
    (C2 => X) = (0.151, 0.198);
    (D1 => X) = (0.138, 0.180);
    (D2 => X) = (0.140, 0.188);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine

// AND-OR gate of four two-input terms, each a data input under a one-hot select.
`timescale 1ns/1ps
`celldefine
module ib_ao2222_2 (A1, A2, B1, B2, C1, C2, D1, D2, X);
  input A1, A2, B1, B2, C1, C2, D1, D2;
  output X;

  assign X = A1 & A2 | B1 & B2 | C1 & C2 | D1 & D2;

  // SPECIFY, written by tools/specify.py from lib/ibcells_typ_1p20V_27C.lib at input slew 0.0966 ns and load 11.5 fF
  specify
    (A1 => X) = (0.158, 0.181);
    (A2 => X) = (0.161, 0.190);
    (B1 => X) = (0.145, 0.167);
    (B2 => X) = (0.148, 0.176);
    (C1 => X) = (0.164, 0.194);
    (C2 => X) = (0.166, 0.201);
    (D1 => X) = (0.151, 0.180);
    (D2 => X) = (0.153, 0.187);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine

module x2_slice (A, B, Y);
  input A;
  input B;
  output Y;
  wire n1;
  wire n2;
  ib_nand6_1 decode (.A(A), .B(B), .C(A), .D(B), .E(A), .F(B), .Y(n1));
  ib_aoi222_1 \west.terms  (.A1(A), .A2(B), .B1(A), .B2(B), .C1(A), .C2(B), .Y(n2));
  ib_oai222_1 _3_ (.A1(A), .A2(B), .B1(A), .B2(B), .C1(A), .C2(B), .Y(Y));
  ib_ao2222_2 first_w (.A1(n1), .A2(n2), .B1(A), .B2(B), .C1(A), .C2(B), .D1(A), .D2(B), .X());
  sg13g2_inv_1 _4_ (.A(n1), .Y());
endmodule

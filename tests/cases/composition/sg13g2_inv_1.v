module kit_inverter (A, Y);
  input A;
  output Y;
  sg13g2_inv_1 inverter (
    .A(A),
    .Y(Y)
  );
endmodule

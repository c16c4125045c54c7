// Cell with a pin that the kit cell lacks
module small(A, B, Y);
  input A;
  input B;
  output Y;
  sg13g2_inv_1 _0_ (
    .A(A),
    .B(B),
    .Y(Y)
  );
endmodule
